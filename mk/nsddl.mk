# The NSDDL cells' three-phase bench (zaffre.dualrail.nsbench).
#   make nsbench   the bench at its base frequency, tt and ss -> build/dualrail/ns_<corner>.json
#   make nsenergy  nsbench, then publish the per-transition CSVs to reports/energy/nsddl/
#   make nssweep   the phase-clock sweep (slow; not in make test) -> reports/sweep/nsddl_<corner>.csv
.PHONY: nsbench nsenergy nssweep

nsbench: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.dualrail.nsbench

nsenergy: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.dualrail.nsbench --publish

nssweep: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.dualrail.nsbench --sweep --publish

# the study reads the NSDDL cells' energies, the datasheets their waveforms; the whole sweep includes theirs
study datasheets: nsenergy
sweep: nssweep

# their timing for Liberty -> reports/nsddl/nschar_<corner>.json (committed); the convergence
# sample (every step bound ten times finer) -> build/dualrail/nschar_conv_<corner>.json
.PHONY: nschar nschar-convergence
nschar: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.dualrail.nschar

nschar-convergence: views
	OMP_NUM_THREADS=1 $(PY) -m zaffre.dualrail.nschar --convergence

lib: nschar
