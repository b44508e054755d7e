{% import '_loop.j2' as l with context %}
{{ l.loop('loop1', loop1_cf_ff, 0, 0, cl_ac_ff, 'nearly unity feedback') }}
