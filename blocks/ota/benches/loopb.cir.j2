{% import '_loop.j2' as l with context %}
{{ l.loop('loopb', cf_ff, cin_ff, cp_ext_ff, cl_step_ff, "the worst integrator's feedback factor") }}
