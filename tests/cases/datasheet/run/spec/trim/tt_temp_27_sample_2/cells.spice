* The cells of bench trim
* qarray, extracted by Magic
.subckt qarray EA EB GND
.ends qarray

* bgres
.subckt bgres A B EB GND
.ends bgres
