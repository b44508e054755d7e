# Rows once met (spec ids, <block>/<figure>, <block>/drc|lvs|pex). A row listed here that is not met
# now is a regression: `make unmet` exits non-zero. Add rows with `python3 -m oxstep.unmet --record`
# after a run in which they are met; remove none (see spec/status.yaml: out_of_reach).
met:
- B2
- F3
- F4
- F5
- F6
- F7
- F8
- ota/dc_gain_db
- ota/ugf_mhz
- ota/phase_margin_deg
- ota/pm_beta_deg
- ota/settling_ns
- ota/slew_v_per_us
- ota/swing_vpk_diff
- ota/cm_error_mv
- ota/cmfb_settle_us
- ota/supply_current_ua
- ota/drc
- ota/lvs
- ota/pex
