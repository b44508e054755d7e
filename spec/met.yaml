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
- B1
- L3
- R3
- R4
- iref/iout1_ua_1v08
- iref/iout1_ua_1v2
- iref/iout1_ua_1v32
- iref/iout2_ua_1v08
- iref/iout2_ua_1v2
- iref/iout2_ua_1v32
- iref/startup_us_ramp1us
- iref/startup_us_ramp10us
- iref/zero_state_ua
- iref/supply_current_ua
- iref/supply_sensitivity_pct_per_v
- iref/compliance_margin_mv
- iref/drc
- iref/lvs
- iref/pex
- iref/guardring
- iref/fault/output2_mirror_ratio_halved
- iref/fault/rppd_one_grid_step_wider_in_layout
- ota/dc_gain_db_iref
- ota/ugf_mhz_iref
- ota/phase_margin_deg_iref
- ota/pm_beta_deg_iref
- ota/swing_vpk_diff_iref
- ota/supply_current_ua_iref
- B4
- biquad/thd_db
- biquad/amplitude_v
- biquad/supply_current_ua
- biquad/nonoverlap_ns
- seq/rtl
- seq/cosim
- seq/fault/wrong_sequence
- F1
