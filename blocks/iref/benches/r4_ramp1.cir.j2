{% import '_ramp.j2' as r with context -%}
{{ r.ramp_bench(ramps_us[0], 'r4_ramp1') }}
