# The 16-transition energy bench and the study report (zaffre.energy, zaffre.study).
#   make energy-sim  ngspice, one process per corner in parallel -> build/energy/
#   make energy      energy-sim, then publish the CSVs to reports/energy/ (committed)
#   make study       reports/study.md and reports/study_*.png from those results
# Tests (tests/test_energy.py, tests/test_study.py) need `make energy-sim`.
.PHONY: energy-sim energy study

energy-sim: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.energy

energy: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.energy --publish

study: energy
	$(PY) -m zaffre.study
