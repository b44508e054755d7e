mos_ff-cap_bcs-res_bcs_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 4 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_ff-cap_bcs-res_bcs
  date: 2026-12-18 13:30 UTC
  form: full
  settle_clocks: 95
  tmax_ns: 10.0
  window_samples: 256
mos_ff-cap_bcs-res_bcs_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 3
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_ff-cap_bcs-res_bcs
  date: 2026-12-18 13:30 UTC
  form: short
  settle_clocks: 35
  tmax_ns: 10.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 4 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 13:30 UTC
  form: full
  settle_clocks: 95
  tmax_ns: 10.0
  window_samples: 256
mos_ss-cap_wcs-res_wcs_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 3
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 13:30 UTC
  form: short
  settle_clocks: 35
  tmax_ns: 10.0
  window_samples: 64
mos_tt-cap_typ-res_typ_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 4 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 13:30 UTC
  form: full
  settle_clocks: 95
  tmax_ns: 10.0
  window_samples: 256
mos_tt-cap_typ-res_typ_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 3
  commit: 4baacc97584b4305b0ddffb31d91b376819b52d4
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 13:30 UTC
  form: short
  settle_clocks: 35
  tmax_ns: 10.0
  window_samples: 64
