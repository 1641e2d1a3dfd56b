# Smoke-test block: OpenROAD place & route of tests/cases/block/zr_block.v,
# Magic DRC + KLayout deck + netgen LVS on the result (build/block/).
# STA joins `make block` once lib/*.lib exist; `make sta` runs it alone.
.PHONY: block sta
block: views
	$(PY) -m zaffre.flow.block all summary

sta: venv
	$(PY) -m zaffre.flow.block sta
