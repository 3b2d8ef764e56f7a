* A deck whose measurement cannot succeed: the measured crossing never happens.
V1 a 0 PULSE(0 1 1n 1n 1n 10n 20n)
R1 a 0 1k
.control
tran 0.1n 50n
meas tran tcross when v(a)=5 rise=1
echo "@@ t $&tcross"
echo "@@ done 1"
.endc
