* Wakeref top
.include sizes.spice
.include qarray.spice
.include bgres.spice
.include mirror.spice
.include ota.spice
.include ladder.spice
.include otabias.spice
.include startup.spice

.subckt wakeref VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD GND
Xqarray A EB GND qarray
Xbgres A B EB GND bgres
Xmirror G A B TOP PROBE IB PDB PDBUF VDD GND mirror
Xota B A G VBP PD PDB PDBUF VDD GND ota
Xotabias VBP IB PDB GND otabias
Xladder TOP VREF PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD GND ladder
Xstartup A B G PROBE VBP IB PD PDB PDBUF VDD GND startup
.ends wakeref
