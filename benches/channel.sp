channel insertion loss at 4 GHz
* ============================================================================
* channel.sp : differential insertion loss of the channel ladder
* ============================================================================

.include $ROOT/benches/parts/channel_ladder.sp

* 100 ohm differential at each port
Vp    srcp  0     dc 0 ac 0.5
Vn    srcn  0     dc 0 ac 0.5 180
Rsp   srcp  inp   50
Rsn   srcn  inn   50
Xch   inp   inn   outp  outn  channel
Rlp   outp  0     50
Rln   outn  0     50

* 10 MHz steps, so 4 GHz is a point of the sweep
.ac lin 1600 10meg 16g

.control
set num_threads=1
run
let loss = -db(2*(v(outp)-v(outn)))
meas ac loss_4ghz_db find loss at=4g
.endc

.end
