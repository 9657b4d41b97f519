* code pins: vcode sets the bits above the levels p0..p5 of the deck, each pin through 1 kohm.
* at an integer vcode the bits are that code; between two codes the bits that differ ramp
* linearly over the whole step, so that a dc sweep in sixteenths moves no pin by more than
* 0.2 v a point and each point solves from the one before
.func bitof(k, n) {floor(k / n) - 2 * floor(k / (2 * n))}
.func level(x, n) {bitof(floor(x), n) + (bitof(floor(x) + 1, n) - bitof(floor(x), n)) * (x - floor(x))}
vcode code 0 0
bb0 b0 p0 v = {vdd} * level(v(code), 1)
bb1 b1 p1 v = {vdd} * level(v(code), 2)
bb2 b2 p2 v = {vdd} * level(v(code), 4)
bb3 b3 p3 v = {vdd} * level(v(code), 8)
bb4 b4 p4 v = {vdd} * level(v(code), 16)
bb5 b5 p5 v = {vdd} * level(v(code), 32)
rd0 b0 d0 1k
rd1 b1 d1 1k
rd2 b2 d2 1k
rd3 b3 d3 1k
rd4 b4 d4 1k
rd5 b5 d5 1k
