* input dc block and base-emitter capacitor
{% for k in range(cin.count) %}XCin{{ '' if k == 0 else '_' ~ (k + 1) }} rfin b1 cap_cmim w={{ cin.w }} l={{ cin.l }}
{% endfor %}XCex b1 e1 cap_cmim w={{ cex.w }} l={{ cex.l }}

* input device
{% for i in range(q1.instances) -%}
XQ1_{{ i + 1 }} c1 b1 e1 gnd npn13G2 Nx={{ q1.nx }} le={{ emitter.le }} we={{ emitter.we }}
{% endfor %}
* degeneration spiral
XLs e1 gnd{% if inductor_terminals == 3 %} gnd{% endif %} inductor2 w={{ ls.w }} s={{ ls.s }} d={{ ls.d }} nr_r={{ ls.turns }}

* cascode device
{% for i in range(q2.instances) -%}
XQ2_{{ i + 1 }} out b2 c1 gnd npn13G2 Nx={{ q2.nx }} le={{ emitter.le }} we={{ emitter.we }}
{% endfor %}
* mirror reference and matched base feed
{% for i in range(qref.instances) -%}
XQref_{{ i + 1 }} ibias bref gnd gnd npn13G2 Nx={{ qref.nx }} le={{ emitter.le }} we={{ emitter.we }}
{% endfor -%}
XRb ibias b1 gnd rppd w={{ rb.w }} l={{ rb.l }} b=0 ps=0.18u
XRbref ibias bref gnd rppd w={{ rb_ref.w }} l={{ rb_ref.l }} b=0 ps=0.18u

* cascode base divider
XRtop vcc b2 gnd rppd w={{ divider_top.w }} l={{ divider_top.l }} b=0 ps=0.18u
XRbottom b2 gnd gnd rppd w={{ divider_bottom.w }} l={{ divider_bottom.l }} b=0 ps=0.18u
{% for k in range(cdec.count) %}XCdec{{ '' if k == 0 else '_' ~ (k + 1) }} b2 gnd cap_cmim w={{ cdec.w }} l={{ cdec.l }}
{% endfor %}