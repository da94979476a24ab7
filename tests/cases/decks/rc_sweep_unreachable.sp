* rc sweep, second point never reaches 5 V
vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 10p 10n
meas tran first when v(out)=0.5 rise=1
echo "first_time = $&first"
tran 10p 10n
meas tran second when v(out)=5 rise=1
echo "second_time = $&second"
tran 10p 10n
meas tran third when v(out)=0.5 rise=1
echo "third_time = $&third"
quit
.endc
.end
