* kascaderx test channel: a long cable between two board routes, a flight time of about 8 ns
* (128 UI), 12.5 dB at 8 GHz with a via stub's notch near 11 GHz, and the echoes of a cable whose
* impedance is off the ports' (not IP, off chip, the same at every corner)
*
* .subckt channel in_p in_n out_p out_n
*   in_p, in_n   transmitter end (the bench's 50 Ohm per side source drives these)
*   out_p, out_n receiver end, the pads (rx_term's pad_p, pad_n)
*
* What it is: the route of tests/cases/channel_stub.sp (its sections, via and stub, with their
* sizing; that file gives the method) with a 7.5 ns cable put in after its first 45 ps: a user's
* channel of the length that a backplane or a cable assembly has, for the runs outside signoff
* that carry a channel far longer than the lane's 2 to 10 UI (make lane CHANNEL=..., the channel
* bench with --channel), and the source of tests/cases/channel_long.s4p, the measured-like file
* (tests/cases/write_channel_long_s4p.py). The two sides uncoupled (100 Ohm differential), 100 nF
* in series with each side at its input (AC coupling), 150 fF to ground on each side at its
* output (pad and ESD load). Nothing scales with rfac, cfac or wsens.
*
* Topology (per side), transmitter to receiver:
*   AC coupling -> route, 9 sections (45 ps) -> cable, a lossless 46 Ohm line (T element,
*   7.5 ns) -> route, 63 sections (315 ps) -> via through part, 2 sections of 40 Ohm (10 ps) ->
*   node v (the stub, as in channel_stub.sp) -> route, 18 sections (90 ps) -> pad load.
*
* Why the cable is so: its flight (7.5 ns, 120 UI) is carried by a lossless line, and the loss by
*   the board routes' 90 lumped sections (the stub channel's, 12.5 dB at 8 GHz): a lossy ladder
*   of 7.5 ns would need 1500 sections a side. A cable's own loss is so lumped with the board's;
*   its skin and dielectric dispersion sits on the routes' 450 ps.
*   Its 46 Ohm (92 Ohm differential, inside the +-10 % that a 100 Ohm cable assembly is bought
*   to) reflects -0.042 at each of its ends: a signal that comes through the cable has an echo
*   of 1.8e-3 of it 15 ns (240 UI, two flights) later, within the link model's 512-UI channel
*   run.
*   The T element is ngspice's lossless line; the channel is not IP and sits outside the
*   receiver, between the bench's source and the pads.
*
* Measured: tests/cases/channel_long.s4p's header (tests/cases/write_channel_long_s4p.py) gives
* the channel bench's figures of this file.

* one 5 ps section of the 50 Ohm route, one side: a = transmitter side, b = receiver side
.subckt clong_seg a b
Lx a n1 238.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 89.32f
Rg1 b m1 72.50k
Cg1 m1 0 7.318f
Rg2 b m2 16.27k
Cg2 m2 0 4.892f
Rg3 b m3 2.547k
Cg3 m3 0 5.208f
Rg4 b m4 290.7
Cg4 m4 0 6.845f
.ends clong_seg

* one 5 ps section of the via barrel's through part, 40 Ohm
.subckt clong_via a b
Lx a n1 188.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 111.6f
Rg1 b m1 58.00k
Cg1 m1 0 9.147f
Rg2 b m2 13.01k
Cg2 m2 0 6.115f
Rg3 b m3 2.037k
Cg3 m3 0 6.510f
Rg4 b m4 232.5
Cg4 m4 0 8.556f
.ends clong_via

* one 5 ps section of the via's stub, 70 Ohm (its far end is left open)
.subckt clong_open a b
Lx a n1 338.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 63.80f
Rg1 b m1 101.5k
Cg1 m1 0 5.227f
Rg2 b m2 22.77k
Cg2 m2 0 3.495f
Rg3 b m3 3.565k
Cg3 m3 0 3.720f
Rg4 b m4 406.9
Cg4 m4 0 4.889f
.ends clong_open

* nine route sections, 45 ps
.subckt clong_nine a b
X1 a c1 clong_seg
X2 c1 c2 clong_seg
X3 c2 c3 clong_seg
X4 c3 c4 clong_seg
X5 c4 c5 clong_seg
X6 c5 c6 clong_seg
X7 c6 c7 clong_seg
X8 c7 c8 clong_seg
X9 c8 b clong_seg
.ends clong_nine

* the via of one side: through part a -> v (2 sections, 10 ps), and at v the stub behind
* its 18 Ohm (4 sections, 20 ps, open at s4)
.subckt clong_viastub a v
X1 a w1 clong_via
X2 w1 v clong_via
Rd v s0 18
X3 s0 s1 clong_open
X4 s1 s2 clong_open
X5 s2 s3 clong_open
X6 s3 s4 clong_open
.ends clong_viastub

.subckt channel in_p in_n out_p out_n
* AC coupling at the transmitter end
Cacp in_p ap0 100n
Cacn in_n an0 100n
* positive side: 9 route sections, the cable, 63 route sections, the via, 18 route sections
Xp0 ap0 pc0 clong_nine
Tcp pc0 0 pc1 0 z0=46 td=7.5n
Xp2 pc1 p2 clong_nine
Xp3 p2 p3 clong_nine
Xp4 p3 p4 clong_nine
Xp5 p4 p5 clong_nine
Xp6 p5 p6 clong_nine
Xp7 p6 p7 clong_nine
Xp8 p7 p8 clong_nine
Xp9 p8 p9 clong_viastub
Xp10 p9 p10 clong_nine
Xp11 p10 out_p clong_nine
* negative side: the same
Xn0 an0 nc0 clong_nine
Tcn nc0 0 nc1 0 z0=46 td=7.5n
Xn2 nc1 n2 clong_nine
Xn3 n2 n3 clong_nine
Xn4 n3 n4 clong_nine
Xn5 n4 n5 clong_nine
Xn6 n5 n6 clong_nine
Xn7 n6 n7 clong_nine
Xn8 n7 n8 clong_nine
Xn9 n8 n9 clong_viastub
Xn10 n9 n10 clong_nine
Xn11 n10 out_n clong_nine
* pad and ESD load at the receiver end
Cpadp out_p 0 150f
Cpadn out_n 0 150f
.ends channel
