# DRC sign-off: Magic drc(full) and the kit's KLayout deck, each cell between
# taps and in an abutment array; the rule-table margin check.
.PHONY: drc margin kitxor
drc: venv
	$(PY) -m zaffre.flow.drc

margin: views
	$(PY) -m zaffre.flow.margin

kitxor: views
	$(PY) -m zaffre.flow.kitxor
