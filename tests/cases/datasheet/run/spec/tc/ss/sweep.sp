* Power-up at a trim code
.control
option temp=0
tran 20n 40u
meas tran vref_0 avg v(vref) from=35u to=40u
option temp=55
tran 20n 40u
meas tran vref_1 avg v(vref) from=35u to=40u
option temp=110
tran 20n 40u
meas tran vref_2 avg v(vref) from=35u to=40u
.endc
.end
