* pnp array
.subckt qarray EA EB GND

* Q1 centre unit
XQ1 GND GND EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2 eight units around Q1
XQ2a GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h GND GND EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* Dummy ring, emitters shorted to base
XQD01 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 GND GND GND sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends qarray
