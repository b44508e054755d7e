{% import '_ramp.j2' as r with context -%}
{{ r.ramp_bench(ramps_us[1], 'r4x_ramp10', cross=True) }}
