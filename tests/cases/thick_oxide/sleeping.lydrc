<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description/>
 <category>drc</category>
 <autorun>false</autorun>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>source($input)
FEOL = false
sleep(120)
</text>
</klayout-macro>
