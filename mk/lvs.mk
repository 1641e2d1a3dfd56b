# Schematics and LVS (zaffre.schematics, zaffre.flow.lvs)
#   make schematics   draw schematics/<cell>.sch from the device table, netlist them to .cdl
#   make lvs          every cell's extracted layout against its .cdl; fails on any mismatch
.PHONY: schematics
schematics: venv
	$(PY) -m zaffre.schematics draw
	$(PY) -m zaffre.schematics netlist

lvs: views
	$(PY) -m zaffre.flow.lvs
