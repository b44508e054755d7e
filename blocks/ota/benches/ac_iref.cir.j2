{% import '_ac.j2' as a with context %}
{{ a.ac(1, bias='iref') }}
