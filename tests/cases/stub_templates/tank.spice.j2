* stand-in tank for the netlist tests
.subckt {{ name }} t vcc gnd code[4] code[3] code[2] code[1] code[0]
XL vcc t gnd inductor2 w=8u s=2.1u d={{ block.d_um }}u nr_r=2
{% for bit in range(5) -%}
XBit{{ bit }} t code[{{ bit }}] gnd varactor_unit
{% endfor -%}
.ends {{ name }}

.subckt varactor_unit t gate gnd
XC t gate cap_cmim w=5u l=5u
.ends varactor_unit
