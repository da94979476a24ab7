* rc with a misspelt alterparam
.param load=1p
vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 'load'

.control
alterparm load = 2p
reset
tran 10p 10n
meas tran crossing when v(out)=0.5 rise=1
echo "rise_time = $&crossing"
quit
.endc
.end
