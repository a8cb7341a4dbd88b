two-pole loop with a known gain, for the replica bench's loop-gain measure
* A transconductor drives R1 || C1 (the first pole); a unity buffer drives the line's capacitance CL
* through RD (the second pole), and RB gives the line a DC path. The loop is closed from the line back to
* the transconductor's input, inverted, so its gain is
*   T(s) = GM R1 / (1 + s R1 C1) * ZL / (ZL + RD),   ZL = RB / (1 + s RB CL).
* The break is the replica bench's own: VINJ from drive to line and IINJ into the line.
.param gm = 1m
.param r1 = 100k
.param c1 = 10p
.param rd = 1k
.param cl = 10p
.param rb = 1meg
G1 n1 0 line 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
E1 buffered 0 n1 0 1
RD buffered drive {rd}
VINJ line drive 0 AC 0
IINJ 0 line 0 AC 0
CL line 0 {cl}
RB line 0 {rb}
.control
op
