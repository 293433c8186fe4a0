* ------------------------------------------------------------------
* ota.spice    telescopic cascode OTA with CMFB and bias
* ------------------------------------------------------------------
* Rendered by rungm netlist from templates/cells/ota.spice.j2 and
* sizing/ota.toml.
{%- macro fet(name, d, g, s, b) %}
{%- set dev = ota.fet[name] %}
{%- for index in range(dev.count) %}
X{{ name }}{{ "_%d" % index if dev.count > 1 else "" }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }}
{%- endfor %}
{%- endmacro %}
{%- macro resistor(name, a, b) %}
{%- set res = ota.res[name] %}
X{{ name }} {{ a }} {{ b }} VSS sky130_fd_pr__res_{{ res.type }} L={{ res.l }}
{%- endmacro %}

.subckt ota VDD VSS INP INN OUTP OUTN VCM EN

* input pair and tail
{{- fet("MIP", "sn", "INP", "tail", "VSS") }}
{{- fet("MIN", "sp", "INN", "tail", "VSS") }}
{{- fet("MT", "tail", "nb", "VSS", "VSS") }}

* cascodes and loads
{{- fet("MCNN", "OUTN", "vcn", "sn", "VSS") }}
{{- fet("MCNP", "OUTP", "vcn", "sp", "VSS") }}
{{- fet("MCPN", "OUTN", "vcp", "un", "VDD") }}
{{- fet("MCPP", "OUTP", "vcp", "up", "VDD") }}
{{- fet("MLN", "un", "cmfb", "VDD", "VDD") }}
{{- fet("MLP", "up", "cmfb", "VDD", "VDD") }}

* common-mode feedback: degenerated sense pairs against VCM
{{- fet("MSA1", "VDD", "OUTP", "sa1", "VSS") }}
{{- fet("MSA2", "cmfb", "VCM", "sa2", "VSS") }}
{{- resistor("RSA", "sa1", "sa2") }}
{{- fet("MTA1", "sa1", "nb", "VSS", "VSS") }}
{{- fet("MTA2", "sa2", "nb", "VSS", "VSS") }}
{{- fet("MSB1", "VDD", "OUTN", "sb1", "VSS") }}
{{- fet("MSB2", "cmfb", "VCM", "sb2", "VSS") }}
{{- resistor("RSB", "sb1", "sb2") }}
{{- fet("MTB1", "sb1", "nb", "VSS", "VSS") }}
{{- fet("MTB2", "sb2", "nb", "VSS", "VSS") }}

* The load gates copy a cascoded diode, so that the loads and the
* diode see the same drain voltage and the common mode sits on VCM.
{{- fet("MDC", "dc", "cmfb", "VDD", "VDD") }}
{{- fet("MDCC", "cmfb", "vcp", "dc", "VDD") }}

* constant-gm reference
{{- fet("MB1", "nb", "nb", "VSS", "VSS") }}
{{- fet("MB2", "pb", "nb", "rb", "VSS") }}
{{- resistor("RB", "rb", "VSS") }}
{{- fet("MP1", "nb", "pb", "VDD", "VDD") }}
{{- fet("MP2", "pb", "pb", "VDD", "VDD") }}

* nfet cascode bias: a follower of VCM copies the tail node, and RX
* sets the input pair's drain-source voltage above it
{{- fet("MPCN", "vcn", "pb", "VDD", "VDD") }}
{{- fet("MBCN", "vcn", "vcn", "x", "VSS") }}
{{- resistor("RX", "x", "tr") }}
{{- fet("MIR", "VDD", "VCM", "tr", "VSS") }}
{{- fet("MTR", "tr", "nb", "VSS", "VSS") }}

* pfet cascode bias: RY sets the loads' source-drain voltage
{{- resistor("RY", "VDD", "z") }}
{{- fet("MBCP", "vcp", "vcp", "z", "VDD") }}
{{- fet("MNCP", "vcp", "nb", "VSS", "VSS") }}

* start-up: while vcn is low, su pulls the reference out of its
* zero-current state; once it runs, MSN holds su low
{{- fet("MSE", "sx", "enb", "VDD", "VDD") }}
{{- fet("MSU", "su", "vcn", "sx", "VDD") }}
{{- fet("MSN", "su", "nb", "VSS", "VSS") }}
{{- fet("MSI", "pb", "su", "nb", "VSS") }}
{{- fet("MSO", "su", "enb", "VSS", "VSS") }}

* power-down: every bias gate to its off rail while EN is low
{{- fet("MINVP", "enb", "EN", "VDD", "VDD") }}
{{- fet("MINVN", "enb", "EN", "VSS", "VSS") }}
{{- fet("MON", "nb", "enb", "VSS", "VSS") }}
{{- fet("MOCN", "vcn", "enb", "VSS", "VSS") }}
{{- fet("MOP", "pb", "EN", "VDD", "VDD") }}
{{- fet("MOCP", "vcp", "EN", "VDD", "VDD") }}
{{- fet("MOCM", "cmfb", "EN", "VDD", "VDD") }}

.ends ota
