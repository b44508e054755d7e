mos_ff-cap_bcs-res_bcs_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 3 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: db4125d5ebc21cb1d81dd0a0ba37c53bd207df59-dirty
  corner: mos_ff-cap_bcs-res_bcs
  date: 2026-12-18 20:27 UTC
  form: full
  settle_clocks: 92
  tmax_ns: 10.0
  window_samples: 256
mos_ff-cap_bcs-res_bcs_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 2 --corners mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: 5c1c6e85bfb4a3cb225be800a7bb8ca7d5882ca3
  corner: mos_ff-cap_bcs-res_bcs
  date: 2026-12-18 20:21 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 10.0
  window_samples: 64
mos_ss-cap_wcs-res_wcs_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 3 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: db4125d5ebc21cb1d81dd0a0ba37c53bd207df59-dirty
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 20:27 UTC
  form: full
  settle_clocks: 92
  tmax_ns: 10.0
  window_samples: 256
mos_ss-cap_wcs-res_wcs_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 2 --corners mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: 5c1c6e85bfb4a3cb225be800a7bb8ca7d5882ca3
  corner: mos_ss-cap_wcs-res_wcs
  date: 2026-12-18 20:21 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 10.0
  window_samples: 64
mos_tt-cap_typ-res_typ_full:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form full --jobs 3 --corners mos_tt-cap_typ-res_typ,mos_ss-cap_wcs-res_wcs,mos_ff-cap_bcs-res_bcs
  commit: db4125d5ebc21cb1d81dd0a0ba37c53bd207df59-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 20:27 UTC
  form: full
  settle_clocks: 92
  tmax_ns: 10.0
  window_samples: 256
mos_tt-cap_typ-res_typ_short:
  attempts: 1
  command: python3 -m oxstep sim --block biquad --form short --jobs 3
  commit: fa00b0d896527d9b7c1b445377ee433addc23e41-dirty
  corner: mos_tt-cap_typ-res_typ
  date: 2026-12-18 20:16 UTC
  form: short
  settle_clocks: 65
  tmax_ns: 10.0
  window_samples: 64
