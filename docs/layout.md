# Layout, DRC and LVS

## Layout engine (`oxstep/layout.py`)

`layout.build(devices, pins, top)` draws a block from its device list (flow.md) with the kit's
SG13_dev PCells (`nmos`, `pmos`, `cmim`, `rppd`) and returns `(layout, top_cell, info)`;
`layout.write(layout, top, gds, png)` writes the GDS and a PNG drawn with the kit's `sg13g2.lyp`.
`blocks/<b>/layout.py` takes its inputs from `layout.block_inputs(folder)` (block.yaml's name,
pins and guard ring, sizing's devices), calls `build()` and writes with `layout.write_block()`
(GDS, PNG, `build/<b>/layout/layout.json`); `make layout BLOCK=<b>` removes the GDS and the PNG, runs it,
and checks that it wrote `build/<b>/<b>.gds` (one top cell, `<b>`) and a PNG
(`blocks/<b>/<b>_layout.png`: signature, a non-empty image, at most 300 kB), so that a file left
from an earlier run is never taken for this run's.

Floor plan, bottom to top: substrate tie strip (vss), NMOS row (gate straps up), lower channel,
upper channel (horizontal Metal3 tracks, one net per track segment, packed left-edge first), PMOS
row in one NWell (mirrored: gate straps down), NWell tie strip (vdd), top row (capacitors, then
macros). Every MOS
terminal (source bar, drain bar, gate strap) goes down or up in Metal2 at its own x to its net's
track in the channel beside its row; capacitor plates come down in Metal4; a net with tracks in
both channels gets a Metal4 jumper. Pins: a label on Metal3's text datatype (30/25) and a pin box
(30/2) at the left end of the net's track; a clock net's pin at the right end, beside its
switches (a clock net holds small gates only and the antenna rule Ant.b, metal at most 200 times
the gate area on a net without diffusion, bounds its track; the OTA's switch widths come from the
same rule in its sizing). Groups of exactly two devices sit side by side about
the row's centre, the second mirrored in x; other groups stay together. In every row the devices'
gate sides lie on the channel edge.

Net pairs and net classes (the engine's docstring has the detail): a group of two devices of the
same kind and size gives net pairs, drawn on two adjacent tracks of one shared span. A device may
carry `net_class: {terminal: "clock"}` (the OTA's CMFB switches do); a list with a net class is
drawn with shielded channels: clock tracks next to the row, then a full-width supply track (vss in
the lower channel, vdd in the upper), then slots of net pairs each closed by another supply track,
then the other nets, so that no clock track runs beside a signal track. A switch's source, drain
and gate wires are drawn further apart, since their coupling bridges the open switch.
`tests/test_layout.py` extracts the OTA with Magic (C and coupling) and holds the net clock
coupling into the CMFB nodes to sizing's `CLOCK_COUPLING_MAX_FF`
(`layout.clock_coupling_fails`), the total coupling of each P/N net pair to within 5 % of each
other (`layout.pn_balance_fails`), and the coupling across the open output switch (less the
crossed one) under 1.5 fF; the last two limits are set in the test. Each limit has cases just
past it, one net failing while the rest pass.

Antenna bridge: a pin on a net of MOS gates only (an input such as B3's clk, sel1..sel4 and sign)
whose track's Metal3 area over the gate area it reaches in its channel is above 120
(`ANT_BRIDGE_RATIO`, 0.6 of Ant.b's 200) has its track cut between the pin and its first terminal
and joined by a Metal4 bridge (`info["antenna_bridges"]`): the kit's antenna deck sums the metal
of a net as joined up to each layer, so the pin's stretch is no part of the gates' net at the
Metal3 step. The OTA's clock tracks (estimated at up to 112) pass the full deck without one and are
drawn as before; B3's sel4 (175) and sign (181) and clk (307) failed Ant.b_Metal3 before the
bridge (full deck on the first B3 strip with its OTAs, no capacitors).

Macros: `build(..., layout=ly, prefix="p_", macros=[...])` draws into a given Layout
(`layout.new_layout()`), names every cell it makes but the top cell with the prefix (a PCell
variant the Layout holds already is shared), and places the macros, cells of that Layout
(`{name, cell, bbox, terms: [(net, x_nm, y_nm)]}`, each term a 200 nm Metal4 wire ending on the
bottom edge, terms at least 410 nm apart: `layout.check_macros`), left to right in the top row,
2 um apart and 2 um above the NWell. Each term is taken straight down in Metal4 to its net's
Metal3 track with a Via3 at the wire's end; a net met on macros only gets a track; jumpers keep
clear of the drops. `layout.block_macro(ly, cell, info, pins, name)` wraps a block drawn by the
engine into ly: each pin taken has its track carried past the block's bounding box (left pins to
the left, a clock pin at the right end of its track to the right) to a Metal4 wire down to the
wrapper's bottom edge; `info["macros"]` gives each macro's placed bbox, origin and terms.
`tests/test_layout_macros.py` runs the full DRC deck and LVS on a small list with an inverter
block and a MIM cell as macros, follows every term down to its track, and checks that a block
drawn under a prefix into another Layout is the same drawing as on its own.

B3 (`blocks/biquad/layout.py`): the 276 MOS devices in the engine's rows; the top row holds OTA1,
the capacitor array (`oxstep.caparray.draw` of sizing's `cap_array()` and `array_plan()`, its
cells checked against the list's cmim devices) and OTA2. Both OTAs are one wrapper of block ota's
own cell `ota` (drawn as blocks/ota/layout.py draws it, prefix `ota_`), with every pin but `cmfb`
brought out (cmfb1 and cmfb2 reach nothing else in B3). 427.44 x 209.79 um (89 676 um2), tracks
lower/upper 37/74 (`python3 -m oxstep layout --block biquad` at d603d6a).

The engine refuses (LayoutError, the step fails) what it cannot draw clean: sizes off the 5 nm
grid, W not divisible into ng fingers, fingers under 0.3 um, L under 0.13 um, a PMOS finger over
38 um (over 18 um adds a second NWell tie strip for LU.a), a PMOS bulk other than vdd or NMOS bulk
other than vss, a cmim side under 1.7 um, a pin on no device.

Poly resistors (`kind: rppd`, the kit's rppd PCell with w, l and b = `bends`): they sit in the
NMOS row, turned so that both terminals are taken straight up in Metal2 to their tracks (no bend:
turned R90, the terminals at the two x ends; one bend: mirrored in y, both terminals facing the
channel), 0.4 um more room below for the tie strip's pSD. `sub` must be vss (the substrate, tied by
the strip under the row). The engine refuses w or l under 0.5 um (Rppd.a, Rppd.e), a sub other
than vss, a and b on one net, and more than one bend: with two or more the kit's PCell (default
poly space 0.18 um) pushes the contacts out of the body, and the LVS deck's l is then no simple
function of w and l. The kit's LVS deck compares the rppd's w, l, ps and b with no tolerance (a
relative change of 1e-5 fails, 1e-6 passes; 5 nm on w or l fails); with one bend it extracts
l = l_um + w_um and ps = 0.18 um, which the reference netlist must carry
(`layout.rppd_lvs_params`), while the ngspice model's l is one stripe's length.

Guard ring: `build(..., guard_ring=True)` closes one substrate tie ring (Activ, pSD, Cont every
0.72 um at most, Metal1 0.26 um, as the tie strips) 0.5 um outside the block's bounding box
(pSD to box), its Metal1 joined to the vss tie strip's Metal1 at both ends of that strip;
`info["guard_ring"]` = `{net, outer_um (Activ), width_um, metal1_width_um, psd_width_um,
cont_pitch_max_um, contacts, joints_um}`. The pins' Metal3 tracks lie inside it and are reached
over it. A list without the vss tie strip (no nmos or rppd) is refused.

`build/<b>/layout/layout.json`: bounding box (um), rows, track counts, each net's track segments
(channel, y, x span), pin label points, jumper positions, and the net classes, net pairs and
shield tracks used.

## Guard-ring rule (`oxstep/guardring.py`)

`guardring.judge(gds, top, vss_net)` reads the GDS with klayout.db and judges five items, each
`{ok, note}`: `ring` (the substrate tie shape, Activ and pSD under Metal1 outside NWell, with the
largest bounding box runs along at least half of each side of that box and leaves an interior),
`closed` (its merged polygon has a hole), `contacts` (every point of it within 1 um of a Cont on
it: no contact-free stretch over 2 um), `devices_inside` (GatPoly, NWell, PolyRes, MIM and other
Activ inside the largest piece of its bounding box less the ring) and `connected` (its Metal1
reaches the vss_net label on a text datatype 25 of Metal1..TopMetal2 through metal and vias only).
A failed `ring` leaves the others not judged; a missing or unreadable GDS fails. `step(block)`
judges `build/<b>/<b>.gds` when block.yaml has `guard_ring: <net>` and writes
`build/<b>/guardring/guardring.json` `{block, top, gds, gds_sha256, vss_net, pass, items,
ring_shape, ...}`; without `guard_ring` it judges nothing, writes no report and returns 0.

## Capacitor-array rule (`oxstep/capgate.py`)

`capgate.judge(gds, top, expected, cell="caparray")` reads the GDS with klayout.db, finds the
array cell placed under `top`, flattens a copy and judges it against `expected` (plain data:
`{unit_side_um, groups: [{name, count, top, bot}], mirror: [(p, n)], dummy_net}`). Each MIM is a
unit cell; its top plate (the MIM through Vmim, TopMetal1 and the metal stack) and its bottom
plate (the Metal5 under it) are traced with LayoutToNetlist to the nets named by the array's
Metal4 labels (50/25); a cell's group is the table's (top, bottom) pair, a dummy has both plates
on dummy_net. Five items, each `{ok, note}`: `inventory` (every MIM a rectangle with w and l within
5 nm of the unit side, every cell of a group or a dummy, each group's count the table's, every
label on Metal4, the array placed once), `centroid` (each group's mean MIM centre against the
centre of the grid: 1 grid unit of 5 nm in x and y for an even count; for an odd count 1 in y and
floor(0.1 px / 5 nm) in x; the note lists every group's offset in grid units, `largest_offset`
names the largest in x and in y), `dummy_ring` (a full grid at one pitch, each MIM centre within
10 nm of its place, every ring place a dummy), `neighbourhood` (every active cell has a unit cell
at each of its 8 neighbouring places) and `mirror` (each p group's cells the mirror images of its
n partner's about the grid's vertical axis, within 10 nm, one to one). No array cell, an array
without MIM, a missing or unreadable GDS or a garbled table: every item not judged, pass false.
`step(block)` judges `build/<b>/<b>.gds` when block.yaml has `cap_array: {cell, dummy_net}`
against `blocks/<b>/sizing.py` `cap_array()` and writes `build/<b>/capgate/capgate.json`
`{block, top, cell, gds, gds_sha256, expected, expected_source, grid, counts, centroids,
largest_offset, pass, items, ...}`; without `cap_array` it judges nothing and returns 0. The
figure check refuses a report of another block, top cell or GDS (SHA-256). Tests:
`tests/test_capgate.py` on arrays drawn by `tests/cases/capgate/arrays.py` and by
`oxstep.caparray` (plan and draw, with planted plans and GDS edits).

## DRC (`oxstep/drc.py`)

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=<gds> \
        --topcell=<top> --run_dir=<dir> --no_density --mp=1 --density_thr=1 --antenna

Main, extra (maximal) and antenna decks, one thread; density (and fill) left to a finished tile
(specification, L4); nothing else switched off. `make drc BLOCK=<b>` checks
`build/<b>/<b>.gds` and writes `build/<b>/drc/drc.json` `{block, top, gds, gds_sha256,
override, errors_total, by_rule, markers, deck, options, report_file, runtime_s, passed,
reason}`; `markers` places each violation (up to 50 per rule) in the top cell, in um.
`LVS_GDS=<file>` checks another GDS into `build/<b>/override/drc/drc.json` and leaves the block's
own verdict as it was. The merged report is read strictly (see the module docstring); the step
passes only on zero violations. The figure check refuses a report whose GDS differs from
`build/<b>/<b>.gds` (SHA-256) or that an override run wrote.

## LVS (`oxstep/lvs.py`)

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=<gds> \
        --netlist=<cdl> --topcell=<top> --run_dir=<dir> --run_mode=deep

`make lvs BLOCK=<b>` writes `build/<b>/lvs/lvs.json` `{block, top, gds, gds_sha256, netlist,
netlist_sha256, reference_netlist, used_netlists, override, match, port_order_ok, details}`; with `LVS_NETLIST=` or `LVS_GDS=` (other
inputs) it writes `build/<b>/override/lvs/lvs.json` and leaves the block's own verdict as it was.
Match needs the log's single verdict line and completion line, every circuit, device, net and pin
of the cross-reference paired with status Match (a paired device with other W or L is listed as a
property error), and no black box; the port-order check compares the netlist's `.subckt <b>` line
with `pins:` in block.yaml. `details` also names what a planted fault must show: `joined_pins`
(pin labels on one layout net), `unpaired_pins`, `property_error_devices` (each with its layout
and reference sizes, upper case: MOS W, L, RFMODE; rppd W, L, PS, B, M; the parameters that
differ; and who paired it) and `port_order_diff`.

A block that places another laid-out block (its CDL calls `X... ota`, a block in block.yaml
`uses`): the reference netlist is the block's CDL followed by each called block's
`build/<used>/<used>.cdl` (recursively), written as `build/<b>/lvs/<b>_lvs.cdl`; a missing one
fails, and each used subcircuit's ports must be in its block.yaml order (`used_port_order`). The
deck's alignment pairs the layout cell `ota` with the subcircuit `ota` (cells no subcircuit names
are flattened), so the OTA is extracted and compared like every device, never as a black box. A
used block's pin that the layout leaves open (the extracted cell has no pin there) is accepted
only when its net reaches nothing else at every call in the reference
(`details["open_subcircuit_pins"]`, B3: `OTA:CMFB`); any other unpaired pin fails. The deck
combines parallel cap_cmim cells of one net pair and compares their A, P and m (cell count).
B3 at d603d6a: match with pins and sizes, 343 devices a side after the combination (276 MOS, 48
in the ota subcircuit, 19 cmim groups: 18 capacitors and the dummies), 17.6 s
(`python3 -m oxstep lvs --block biquad`); DRC (full deck with antenna) clean, 150.6 s
(`python3 -m oxstep drc --block biquad`).

rppd in the deck (measured with tests/cases/pex/rppd_layout.py): w, l, ps, b and m are compared
with KLayout's default relative tolerance of 1e-6 (no tolerance is set by the deck), so one 5 nm
step of w or l, or b off by one, fails. Such a resistor is left unpaired by the deck, with its nets
and pins (a MOS is paired with a parameter mismatch); lvs.py pairs the unpaired devices again by
their connections alone and lists those whose parameters differ as property errors (`paired_by`:
"topology, parameters ignored"). The deck measures a bent rppd its own way: for b = 1 its l is the
stripe length plus w and ps is the space between the stripes, so the PCell w=1u l=10u b=1 (ps 0.18u)
needs `R.. a b sub rppd w=1u l=11u ps=0.18u b=1 m=1` in the CDL; for b >= 2 its l was not the
stripe length plus w (PCell w=1u l=10u b=2: 11.395u; b=3: 11.595u; w=2u l=8u b=2: 10.73u).

## Editing a layout for a planted fault

The planted faults of a block are listed in `blocks/<b>/faults.yaml` (patch, steps, and the reason
each failing step must show; `oxstep/faults.py` judges the reason from the step's report).

Between `build()` and `write_block()` in `blocks/<b>/layout.py` a patch can edit the database: short two
pins with two Via3s and a Metal4 strap at their label points (`info["pins"]`, as
`tests/cases/layout/tiny.py: draw_inv_short` does; Metal4 crosses the tracks between without
touching them), open a net by cutting a gap into one of its tracks (`info["net_tracks"]`), or
change one device's W by 5 nm in the list given to `build()` (pick a device with ng = 1 so that the
finger width stays on the grid).
