<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description/>
 <category>drc</category>
 <autorun>false</autorun>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>source($input)
FEOL = false
report("partial deck", $report)
hvi = polygons(75, 20)
hvi.width(0.6, euclidian).output("hvi.1", "hvi.1 : min. hvi width : 0.6um")
hvi.isolated(0.7, euclidian).output("hvi.2", "hvi.2 : min. hvi spacing, merge if less : 0.7um")
</text>
</klayout-macro>
