# Simple cells beside the kit (sky130_fd_sc_hd)

Bench: tt models, 25 C, 1.80 V; input a linear ramp of 0.1 ns (20-80 %), output loaded with 10 fF; delay 50 %-50 %; energy = VPWR charge x VDD over each transition window (it includes charging the load on the rising output). Ours: Magic-extracted netlist with R and C. Kit: its pre-layout SPICE netlist (no parasitics; its pfets are the hvt flavour), read in place from the PDK. Area: our width x 5.44 um; kit: LEF SIZE (2.72 um rows). Our template is 16 tracks (5.44 um), twice the kit's row, and every cell also carries the VPC/PRE/DIS met2 tracks.

| cell | area um2 | rise ps | fall ps | E rise fJ | E fall fJ | E/transition fJ |
|---|---:|---:|---:|---:|---:|---:|
| zr_inv_1 | 7.51 | 120.3 | 83.4 | 41.71 | -1.08 | 20.31 |
| sky130_fd_sc_hd__inv_1 | 3.75 | 128.5 | 72.9 | 37.11 | -1.52 | 17.80 |
| zr_inv_4 | 15.01 | 69.2 | 48.1 | 63.95 | -7.70 | 28.13 |
| sky130_fd_sc_hd__inv_4 | 6.26 | 70.3 | 32.9 | 51.09 | -7.16 | 21.97 |
| zr_buf_2 | 17.52 | 123.1 | 134.6 | 44.36 | 21.79 | 33.08 |
| sky130_fd_sc_hd__buf_2 | 5.00 | 122.8 | 147.2 | 40.76 | 12.97 | 26.87 |
| zr_buf_8 | 37.54 | 107.3 | 131.0 | 79.47 | 72.92 | 76.20 |
| sky130_fd_sc_hd__buf_8 | 15.01 | 88.1 | 119.1 | 63.88 | 53.55 | 58.72 |

Regenerate with `make report-simple`.
