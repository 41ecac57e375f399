<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Register the clatchet PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Register the clatchet library
#
# Autorun macros run in a headless "klayout -zz -r SCRIPT.py" with KLAYOUT_PATH
# holding this repository's klayout/ folder, but not under -b, which implies -rx.

import os
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if root not in sys.path:
    sys.path.insert(0, root)

import clatchet.pcell

clatchet.pcell.register()
</text>
</klayout-macro>
