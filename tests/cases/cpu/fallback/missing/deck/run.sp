* diode string, plain Newton converges
V1 a 0 dc 1000
R1 a b 1m
D1 b 0 dmod
D2 b c dmod
R2 c 0 1k
.model dmod d is=1e-14 rs=0
.control
set num_threads=1
option itl1=100
op
print v(b)
alter v1 dc=900
op
print v(b)
alter v1 dc=800
ac dec 1 1 10
alter v1 dc=700
tran 1n 2n
echo deck_complete
.endc
.end
