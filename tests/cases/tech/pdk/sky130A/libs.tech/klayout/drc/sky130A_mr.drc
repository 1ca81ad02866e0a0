# Small signoff-style deck for the rule reader tests.

poly.width(0.15, euclidian).output("fake.width", "fake.width : min. poly width : 0.15um")

a.space(0.1, euclidian).output("fake.rising", "fake.rising : min. spacing : 0.1um")
b.space(0.12, euclidian).output("fake.rising", "fake.rising : min. spacing : 0.12um")
a.space(0.12, euclidian).output("fake.falling", "fake.falling : min. spacing : 0.12um")
b.space(0.1, euclidian).output("fake.falling", "fake.falling : min. spacing : 0.1um")

c.separation(d, 0.235, projection).output("fake.argument", "fake.argument : min. spacing : 0.18um")
c.separation(d, 0.14, euclidian).output("fake.message", "fake.message : min. spacing : 0.5um")

derived.output("fake.derived", "fake.derived : min. enclosure of 2 adjacent edges : 0.08um")
m.with_area(0..0.083).output("fake.area", "fake.area : min. area : 0.083um²")
m.enclosing(v.not_interacting(v.edges.without_length(0.15)), 0.055, euclidian).output("fake.filter", "fake.filter : min. enclosure : 0.055um")
x.non_rectangles.output('fake.shape', 'fake.shape : must be rectangular')
# y.width(0.5, euclidian).output("fake.commented", "fake.commented : min. width : 0.5um")
licon.interacting(poly).and(licon.interacting(difftap)).output("licon.5", "licon.5 : Licons may not overlap both poly and (diff or tap)")
