# Magic extraction script rendered by oxstep.pex (route: {{ route }}).
# Every failure prints a PEX_ERROR line and exits non-zero; the last line printed on success is PEX_DONE.
proc pex_fail {msg} {
    puts "PEX_ERROR: $msg"
    flush stdout
    exit 2
}
catch {crashbackups stop}
drc off

gds read {{ gds }}
set cells [cellname list allcells]
if {[lsearch -exact $cells "{{ top }}"] < 0} {
    pex_fail "top cell {{ top }} not found after gds read (cells: $cells)"
}
puts "PEX_CELLS: $cells"

# Rename every subcell: a cell named like a kit model (rppd, ...) would be written as a .subckt
# of that name and shadow the model.
set n 0
foreach c $cells {
    if {$c eq "{{ top }}" || $c eq "(UNNAMED)"} { continue }
    cellname rename $c oxpex_cell_$n
    incr n
}

load {{ top }}
select top cell
# Labels become ports; only the declared pins stay ports.
port makeall
set declared [list {% for p in pins %}{{ p }} {% endfor %}]
set keep {}
set drop {}
set first [port first]
set last [port last]
if {$first >= 0} {
    for {set i $first} {$i <= $last} {incr i} {
        if {[catch {port $i name} pname]} { continue }
        if {[lsearch -exact $declared $pname] >= 0} {
            lappend keep $pname
        } else {
            lappend drop $pname
        }
    }
}
foreach pname $drop {
    if {[catch {port $pname remove} err]} { pex_fail "cannot remove port $pname: $err" }
}
puts "PEX_PORTS_KEPT: $keep"
puts "PEX_PORTS_DROPPED: $drop"

# Flat extraction: extresist needs a flat cell, and Magic's hierarchical writer moves
# substrate capacitance between nets (ext2spice hierarchy on). The subcells' labels were removed
# before (oxstep.pex.top_labels_only): a subcell placed twice (B3's two OTAs) would put its pin
# names on two nets; the top cell's labels name the nets.
flatten {{ top }}_oxpexflat
load {{ top }}_oxpexflat
cellname delete {{ top }}
cellname rename {{ top }}_oxpexflat {{ top }}
select top cell

extract path .
extract style ngspice()
extract do capacitance
extract do coupling
{% if resistance %}
# Magic 8.3.6xx runs extresist inside `extract all` when resistance is on (no separate
# `extresist all`, which would only redo it); it writes <top>.res.ext.
extract do resistance
{% else %}
extract no resistance
{% endif %}
extract all
if {![file exists {{ top }}.ext]} { pex_fail "extract wrote no {{ top }}.ext" }
# Extraction warnings (such as one label on two unconnected nets, which the netlist would join by
# name) are feedback areas: `feedback find` prints each as "Feedback #<n>: <why>".
set nfb [feedback count]
puts "PEX_FEEDBACK_COUNT: $nfb"
for {set i 1} {$i <= $nfb} {incr i} { feedback find $i }
{% if resistance %}
if {![file exists {{ top }}.res.ext]} { pex_fail "resistance extraction wrote no {{ top }}.res.ext" }
{% endif %}
{% if resistance %}
# extresist adds each coupling capacitor once more to both of its nets as capacitance to the
# substrate (rnode capacitance) while ext2spice keeps the coupling capacitor too: set the rnode
# capacitances to zero so that each capacitance is written once. The original is kept.
file copy -force {{ top }}.res.ext {{ top }}.res.ext.orig
set f [open {{ top }}.res.ext r]
set text [read $f]
close $f
set out {}
set moved 0.0
set rnodes 0
foreach line [split $text "\n"] {
    if {[regexp {^rnode ("[^"]*") (\S+) (\S+) (.*)$} $line -> nname rval cval rest]} {
        set moved [expr {$moved + $cval}]
        incr rnodes
        set line "rnode $nname $rval 0 $rest"
    }
    lappend out $line
}
set f [open {{ top }}.res.ext w]
puts -nonewline $f [join $out "\n"]
close $f
puts "PEX_RNODES: $rnodes"
puts "PEX_RNODE_CAP_AF: $moved"
{% endif %}

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{% if resistance %}
ext2spice extresist on
{% endif %}
ext2spice -o {{ out }}
if {![file exists {{ out }}]} { pex_fail "ext2spice wrote no {{ out }}" }
puts "PEX_DONE"
flush stdout
quit -noprompt
