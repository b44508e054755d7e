{% import '_tones.j2' as t with context %}
{{ t.tones(2) }}
