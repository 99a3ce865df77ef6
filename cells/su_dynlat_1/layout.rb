# su_dynlat_1: plain dynamic latch, 8 devices, 7 sites.
#
#   col A   g1     col B   g2             g3     col C  | col D   g4     col E
#   GN      GATE   rail    GN(P)/GATE(N)  D      S      | rail    S      Q
#
# g1 with A/B is the GATE inverter (GN = !GATE). g2 and g3 form the clocked inverter
# rail - g2 - (PM/NM, uncontacted) - g3 - S: g2 is split, its PMOS half driven by GN and its
# NMOS half by GATE, so S = !D while GATE = 1 and S floats (the dynamic node) while GATE = 0.
# g4 with D/E is the output inverter Q = !S. The S strip is lengthened so that the D pin pad
# clears the S bar.
Suhold.cell("su_dynlat_1", sites: 7) do
  r = rules
  half = r.cont_size / 2
  n_bot = r.tie_psd_half_height + r.psd_nfet_space           # NMOS Activ, W = 0.74
  n_top = n_bot + 0.74
  gl = r.gate_length / 2
  pad = half + r.poly_enc_cont                               # contact centre to poly pad edge
  cap = half + r.m1_endcap_cont                              # contact centre to Metal1 end
  pitch_cg = gl + r.cont_gate_space + half                   # gate centre to contact centre
  enc = half + r.activ_enc_cont                              # contact centre to Activ end

  x_a = 0.33
  x_g1 = x_a + pitch_cg
  x_b = x_g1 + pitch_cg
  x_g2 = x_b + pitch_cg
  x_g3 = x_g2 + r.gate_length + r.poly_space
  x_c = x_g3 + pitch_cg + 0.22
  x_d = x_c + 2 * enc + r.activ_space
  x_g4 = x_d + pitch_cg
  x_e = x_g4 + pitch_cg

  # Gates. In the band between the bands: y_low carries the GATE bridge (g1 to g2's NMOS
  # half), the D pad and the S pad; y_high the GN pad on g2's PMOS half.
  y_low = n_top + r.polycont_activ_space + half
  y_high = y_low + 2 * pad + r.poly_space
  p_bot = y_high + half + r.polycont_activ_space             # PMOS Activ, W = 1.12
  p_top = p_bot + 1.12
  [[x_a - enc, x_c + enc], [x_d - enc, x_e + enc]].each do |x1, x2|
    rect("Activ", x1, n_bot, x2, n_top)
    rect("Activ", x1, p_bot, x2, p_top)
  end

  g_lo = n_bot - r.poly_endcap
  g_hi = p_top + r.poly_endcap
  [x_g1, x_g3, x_g4].each { |x| gate(x, g_lo, g_hi) }
  gate(x_g2, g_lo, y_low + pad)
  gate(x_g2, y_high - pad, g_hi)
  rect("GatPoly", x_g1 - gl, y_low - pad, x_g2 + gl, y_low + pad)
  x_gate = x_g1 + gl + r.poly_enc_cont + half
  cont(x_gate, y_low)
  x_gn = x_g2 + gl - pad
  poly_contact(x_gn, y_high)
  x_dpin = x_g3 - gl + pad
  poly_contact(x_dpin, y_low)
  rect("GatPoly", x_d, y_low - pad, x_g4 + gl, y_low + pad)
  poly_contact(x_d, y_low)

  # Diffusion contacts and their Metal1.
  n_ys = p_ys = nil
  [x_a, x_c, x_e].each do |x|
    n_ys = diff_contacts(x, n_bot, n_top)
    p_ys = diff_contacts(x, p_bot, p_top)
  end
  bar(x_a, n_ys.first, p_ys.last)                            # GN
  bar(x_c, n_ys.first, p_ys.last)                            # S
  # Rail sources of the GATE inverter and the stack: one contact each, so that the GATE pin
  # and the GN wire pass between them.
  cont(x_b, n_ys.first)
  bar(x_b, 0, n_ys.first)
  cont(x_b, p_ys.last)
  bar(x_b, p_ys.last, r.cell_height)
  diff_contacts(x_d, n_bot, n_top)
  bar(x_d, 0, n_ys.last)
  diff_contacts(x_d, p_bot, p_top)
  bar(x_d, p_ys.first, r.cell_height)

  # GN: up from its pad to a wire across the PMOS band, over to the GN bar.
  wire = 0.20
  y_gn_top = p_ys.last - cap - r.m1_space
  rect("Metal1", x_gn - half, y_high - cap, x_gn + half, y_gn_top)
  rect("Metal1", x_a - half, y_gn_top - wire, x_gn + half, y_gn_top)
  # S: from the S bar to the S pad on g4.
  rect("Metal1", x_c - half, y_low - half, x_d + cap, y_low + half)

  pin_half = 0.13
  pin("GATE", x_gate - pin_half, n_ys.first + cap + r.m1_space,
      x_gate + pin_half, y_high - cap - r.m1_space)
  pin("D", x_dpin - pin_half, n_bot + 0.10, x_dpin + pin_half, y_low + cap)
  pin("Q", x_e - pin_half, n_ys.first - cap, x_e + pin_half, p_ys.last + cap)
end
