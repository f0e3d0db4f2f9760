* rails bench of the physical cells
* Each physical cell (isq_tap, isq_fill1/2/4) must carry no DC current between its rails. Each cell
* gets its own sources at the levels that stress its rails most: PHI at vdd, PHIB at 0, VDD at vdd,
* VSS at 0. A drawn short between two rails shows as a current of vdd over the short.

* Cells with their own sources
VDD1 d1 0 {vdd}
VSS1 s1 0 0
VA1  a1 0 {vdd}
VB1  b1 0 0
x1 a1 b1 d1 s1 isq_tap
VDD2 d2 0 {vdd}
VSS2 s2 0 0
VA2  a2 0 {vdd}
VB2  b2 0 0
x2 a2 b2 d2 s2 isq_fill1
VDD3 d3 0 {vdd}
VSS3 s3 0 0
VA3  a3 0 {vdd}
VB3  b3 0 0
x3 a3 b3 d3 s3 isq_fill2
VDD4 d4 0 {vdd}
VSS4 s4 0 0
VA4  a4 0 {vdd}
VB4  b4 0 0
x4 a4 b4 d4 s4 isq_fill4

* Current out of every source (nA)
.control
op
let i_tap_na = 1e9 * (abs(i(VA1)) + abs(i(VB1)) + abs(i(VDD1)) + abs(i(VSS1)))
let i_fill1_na = 1e9 * (abs(i(VA2)) + abs(i(VB2)) + abs(i(VDD2)) + abs(i(VSS2)))
let i_fill2_na = 1e9 * (abs(i(VA3)) + abs(i(VB3)) + abs(i(VDD3)) + abs(i(VSS3)))
let i_fill4_na = 1e9 * (abs(i(VA4)) + abs(i(VB4)) + abs(i(VDD4)) + abs(i(VSS4)))
print i_tap_na i_fill1_na i_fill2_na i_fill4_na
.endc
.end
