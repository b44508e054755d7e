# Rows once met (spec ids, <block>/<figure>, <block>/drc|lvs|pex). A row listed here that is not met
# now is a regression: `make unmet` exits non-zero. Add rows with `python3 -m oxstep.unmet --record`
# after a run in which they are met; remove none (see spec/status.yaml: out_of_reach).
met: []
