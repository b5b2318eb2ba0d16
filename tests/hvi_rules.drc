# HVI rules of the kit's full KLayout runset (SKY130 DRC runset, front-end rules
# hvdifftap.21 to hvdifftap.23) for a drawn block. The sign-off DRC runs the kit's
# manufacturing deck, which does not carry them. Run on one thread:
#   klayout -b -r tests/hvi_rules.drc -rd input=BLOCK.gds -rd report=OUT.lyrdb

source($input)
report("HVI rules of the kit's full runset", $report)
deep
threads(1)

diff = polygons(65, 20)
tap = polygons(65, 44)
hvi = polygons(75, 20)
difftap = diff + tap

# A block with no marker or no diffusion is not a block these rules can judge
raise "no HVI (75/20) in #{$input}" if hvi.is_empty?
raise "no diffusion or tap (65/20, 65/44) in #{$input}" if difftap.is_empty?

hvi.and(diff).edges.not(diff.edges).output("hvdifftap.21", "hvdifftap.21 : diff must not straddle hvi")
hvi.and(tap).edges.not(tap.edges).output("hvdifftap.21", "hvdifftap.21 : tap must not straddle hvi")
hvi.enclosing(difftap, 0.18, euclidian).output("hvdifftap.22", "hvdifftap.22 : min. hvi enclosure of diff or tap : 0.18um")
hvi.separation(difftap, 0.18, euclidian).output("hvdifftap.23", "hvdifftap.23 : min. hvi spacing to diff or tap : 0.18um")
