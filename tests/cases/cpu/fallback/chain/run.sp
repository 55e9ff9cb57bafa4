* no operating point on purpose
V1 a 0 dc 1
B1 b 0 i=v(a)*(1+v(b)*v(b))
R1 b 0 1e6
.control
set num_threads=1
op
print v(b)
echo deck_complete
.endc
.end
