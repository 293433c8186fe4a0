* ------------------------------------------------------------------
* receptor.spice    logarithmic photoreceptor, substrate pnp
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/cells/receptor.spice.j2
* and sizing/receptor.toml.
{%- macro fet(name, d, g, s, b) %}
{%- set dev = fet_sizes[name] %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }}
{%- endmacro %}
{%- macro capacitor(name, top) %}
{%- set cap = caps[name] %}
{%- for index in range(cap.count) %}
{%- if cap.type == "mim" %}
X{{ name }}{{ index }} {{ top }} VSS sky130_fd_pr__cap_mim_m3_1 W={{ cap.w }} L={{ cap.l }}
{%- else %}
X{{ name }}{{ index }} VSS {{ top }} VSS VSS sky130_fd_pr__nfet_01v8 W={{ cap.w }} L={{ cap.l }}
{%- endif %}
{%- endfor %}
{%- endmacro %}
{%- set caps = caps | default({}) %}

.subckt receptor VDD VSS OUT PHOTO IBIAS

* phototransistor: collector is the substrate
XQ1 VSS PHOTO e {{ pnp.Q1 }}

* mirror
{{- fet("MPE", "e", "g", "VDD", "VDD") }}
{{- fet("MPA", "OUT", "g", "VDD", "VDD") }}

* feedback stack
{{- fet("MN2", "OUT", "OUT", "mid", "VSS") }}
{{- fet("MN1", "mid", "mid", "VSS", "VSS") }}

* gain stage
{{- fet("MD1", "d1", "e", "tail", "VSS") }}
{{- fet("MD2", "g", "vref", "tail", "VSS") }}
{{- fet("ML1", "d1", "d1", "VDD", "VDD") }}
{{- fet("ML2", "g", "d1", "VDD", "VDD") }}
{{- fet("MT", "tail", "mid", "VSS", "VSS") }}

* emitter reference and bias
{{- fet("MPR", "vref", "vref", "VDD", "VDD") }}
{{- fet("MNR", "vref", "IBIAS", "VSS", "VSS") }}
{{- fet("MBD", "IBIAS", "IBIAS", "VSS", "VSS") }}
{%- if "CB" in caps %}

* base capacitance
{{- capacitor("CB", "PHOTO") }}
{%- endif %}
{%- if "CG" in caps %}

* mirror-gate capacitance
{{- capacitor("CG", "g") }}
{%- endif %}

.ends receptor
