# tiny table-driven deck for the [rules] tests
# Rule M1.a: Min. Metal1 width is 0.16um
m1_a_value = drc_rules['M1_a'].to_f
m1_a_l = metal1_drw.width(m1_a_value.um, euclidian)
m1_a_l.output('M1.a', "M1.a: Min. Metal1 width: #{m1_a_value} um")

# Rule M1.b: Min. Metal1 space or notch is 0.18um
m1_b_value = drc_rules['M1_zz'].to_f
m1_b_l = metal1_drw.space(m1_b_value.um, euclidian)
m1_b_l.output('M1.b', "M1.b: Min. Metal1 space or notch: #{m1_b_value} um")
