# Verilog models and datasheets (committed next to each .mag).
#   make verilog     cells/<cell>/<cell>.v from zaffre/functions.py
#   make datasheets  cells/<cell>/<cell>.md + .png; needs the Liberty files in lib/

verilog: venv
	$(PY) -m zaffre.verilog

datasheets: venv
	$(PY) -m zaffre.datasheet
