* The cells of bench wake
* qarray, extracted by Magic
.subckt qarray EA EB GND
.ends qarray

* bgres
.subckt bgres A B EB GND
.ends bgres
