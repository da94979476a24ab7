* rc with an unfinished expression
vin in 0 pwl(0 0 1n 0 1.1n 1)
rload in out 1k
cload out 0 1p

.control
tran 10p 10n
let swing = (v(out) +
echo "swing = $&swing"
quit
.endc
.end
