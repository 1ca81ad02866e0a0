<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description/>
 <interpreter>dsl</interpreter>
 <text>
gate = diff &amp; poly
mcon.drc(width &lt; 0.17).output("fake.compare", "fake.compare : minimum width of mcon : 0.17um")
diff.enclosing(licon, 0.04, euclidian).output("licon.5", "licon.5 : min. diff enclosure of licon : 0.04um")
 </text>
</klayout-macro>
