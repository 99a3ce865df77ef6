# Suhold's own checks of the kit's cell template, beside the kit's run_drc.py:
#   klayout -b -r macros/su_template.drc -rd input=CELL.gds -rd topcell=CELL -rd report=OUT.lyrdb
# Every finding is a report item; `python -m suhold check` fails on any.
# The figures are the template rows of macros/sg13g2_rules.tsv (read here, not repeated).

require_relative "suhold_draw"

rules = Suhold::Rules.new
source($input, $topcell)
report("Suhold template checks of #{$topcell}", $report)
deep

height = rules.cell_height
site = rules.site_width
rail = rules.rail_half_width

boundary = input(189, 4)
activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)
cont = input(6, 0)
metal1 = input(8, 0)
pins = input(8, 2)
labels = labels(8, 25)

# Boundary: one box at the origin, 3.78 high, a whole number of sites wide.
box = boundary.bbox
if boundary.count != 1 || !boundary.is_box?
  boundary.output("TPL.boundary", "prBoundary must be exactly one box")
elsif box.left != 0 || box.bottom != 0
  boundary.output("TPL.origin", "prBoundary must start at the origin")
elsif (box.height - height).abs > 1e-6
  boundary.output("TPL.height", "cell height must be #{height} um")
elsif ((box.width / site) - (box.width / site).round).abs > 1e-6
  boundary.output("TPL.site", "cell width must be a multiple of the #{site} um site")
end

# Rails: Metal1 over the full width, 2 * rail_half_width wide, centred on the bottom and top edges.
width_um = box.width
vss_rail = polygon_layer
vss_rail.insert(box(0, -rail, width_um, rail))
vdd_rail = polygon_layer
vdd_rail.insert(box(0, height - rail, width_um, height + rail))
vss_rail.not(metal1).output("TPL.rail.vss", "VSS rail: Metal1 must cover 0..width x -#{rail}..#{rail}")
vdd_rail.not(metal1).output("TPL.rail.vdd", "VDD rail: Metal1 must cover 0..width x #{height - rail}..#{height + rail}")
vss_rail.not(pins).output("TPL.rail.vss.pin", "VSS rail must be a Metal1.pin shape")
vdd_rail.not(pins).output("TPL.rail.vdd.pin", "VDD rail must be a Metal1.pin shape")

# Pins: Metal1.pin only on Metal1, each pin shape carrying exactly one Metal1.text label.
pins.not(metal1).output("TPL.pin.metal1", "Metal1.pin must lie on Metal1")
pins.merged.not_interacting(labels).output("TPL.pin.label", "a Metal1.pin shape has no Metal1.text label")
pins.merged.interacting(labels, 2).output("TPL.pin.labels", "a Metal1.pin shape has more than one label")
labels.not_interacting(pins).output("TPL.label.pin", "a Metal1.text label lies on no Metal1.pin shape")
vss_rail.not_interacting(labels.texts("VSS")).output("TPL.label.vss", "the VSS rail must be labelled VSS")
vdd_rail.not_interacting(labels.texts("VDD")).output("TPL.label.vdd", "the VDD rail must be labelled VDD")

# Ties, as the kit's cells tie them: Activ under each rail, contacted to the rail; the one under
# VSS in pSD (substrate tie), the one under VDD in NWell and out of pSD (well tie).
vss_tie = activ.and(vss_rail).and(psd)
vdd_tie = activ.and(vdd_rail).and(nwell).not(psd)
vss_rail.not_interacting(vss_tie.interacting(cont.and(metal1))).output("TPL.tie.vss", "no contacted pSD substrate tie under VSS")
vdd_rail.not_interacting(vdd_tie.interacting(cont.and(metal1))).output("TPL.tie.vdd", "no contacted NWell tie under VDD")
if nwell.is_empty?
  boundary.output("TPL.nwell", "the cell has no NWell")
end
# Every PMOS (Activ in pSD and NWell, away from the tie) must sit in the NWell that reaches the VDD tie.
pactiv = activ.and(psd).not(vss_rail)
pactiv.not(nwell).output("TPL.nwell.pmos", "P+ Activ outside NWell")
nwell.merged.interacting(pactiv).not_interacting(vdd_tie).output("TPL.nwell.tie", "an NWell holding PMOS has no well tie")
