{#- The kit's .spiceinit (OSDI model loads, model search path), copied verbatim, plus our own lines. -#}
{{ kit_spiceinit }}
* --- added by slab.spice: one solver thread per process (the pool runs processes side by side)
set num_threads=1
{% for line in extra %}{{ line }}
{% endfor %}
