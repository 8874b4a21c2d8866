* rx_clocks: the clock half of the kascaderx lane (a level above the leaf cells; .included by the
* decks, never listed as a cell).
*
* Two current-integrating interpolator slices share the decoded interpolator code: the 20 enables
* pi_ip_0 .. pi_qm_e (kascaderx/pi_code.py's order and function, one a current cell, five one-hot
* words of four; the logic decodes and registers the 6-bit code, cells/pi_slice.sp says why), on
* the slices' en_ip_0 .. en_qm_e. The data slice takes the bench's clocks in order; the edge slice
* takes them turned by 90 degrees (ck90 on its ck0 input, and so on), so with the same word it runs
* 31.25 ps (half a UI) behind the data slice.
* Each slice's complementary outputs go through one clk_trim each (cells/clk_trim.sp: a clock
* buffer with a 4-bit switched delay): ckd, ckd_b (data) and cke, cke_b (edge). cke_b's delay is
* the skew trim, code tsk_0 .. tsk_3 (tsk_0 the LSB, reset code 8, a higher code later) from the
* logic's register; ckd, ckd_b and cke have their codes tied to 8 (t3 to vdd, t0 .. t2 to vss), so
* the four nets keep the same cell, load and delay at the reset code, and the data clock keeps its
* place against the edge clock. A chain of four div2 on ckd gives 4 GHz, 2 GHz (ck2g), 1 GHz and
* 500 MHz (ck500m).
*
* Wires between blocks (explicit capacitors to vss; they do not scale with cfac). Length estimates
* assume the slices, buffers and dividers sit in a row beside the four slicers, at about
* 0.18 fF/um for a minimum-width middle-metal wire with its neighbours:
*   interpolator output to its clk_trim       ~3 um     0.5 fF
*   ckd, ckd_b, cke, cke_b (buffer to slicer, demultiplexer and, for ckd, the first div2): ~15 um, 3 fF
*   div2 to div2 inside the chain             ~3 um     0.5 fF
*   ck2g (last-but-two div2 to four demultiplexers, the next div2 and the logic): ~25 um, 4.5 fF
*   ck500m (to the logic)                     ~10 um    2 fF
*   pi enables (static)                       ~10 um    2 fF each, shared by both slices: the same
*     route as the binary code's six bits took, from the logic's register beside the slicers'
*     demultiplexers to the two slices, 20 lines instead of 6; each enable's own gate load is in
*     the slice (one switch and 0.15 fF)
*   tsk_0 .. tsk_3 (static)                   ~10 um    2 fF each, the same route from the logic's
*     register to the edge slice's clk_trim on cke_b; each bit's gate load is in the cell (bit
*     k's switch, 2^k fins)
* Transistors: 318, two pi_slice (101 each), four clk_trim (16 each) and four div2 (13 each)
* (kascaderx/mismatch.py's table); 270 with the four clk_buf (4 each) that clk_trim replaced.
* Bench pi's chain deck holds 593 (545 with clk_buf).
.subckt rx_clocks ck0 ck90 ck180 ck270
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ tsk_0 tsk_1 tsk_2 tsk_3 ib_pid ib_pie ckd ckd_b cke cke_b ck2g ck500m vdd vss
Xpid ck0 ck90 ck180 ck270
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ pid_p pid_n ib_pid vdd vss pi_slice
Xpie ck90 ck180 ck270 ck0
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ pie_p pie_n ib_pie vdd vss pi_slice
Cw_pid_p pid_p vss 0.5f
Cw_pid_n pid_n vss 0.5f
Cw_pie_p pie_p vss 0.5f
Cw_pie_n pie_n vss 0.5f
Xbd  pid_p ckd   vss vss vss vdd vdd vss clk_trim
Xbdb pid_n ckd_b vss vss vss vdd vdd vss clk_trim
Xbe  pie_p cke   vss vss vss vdd vdd vss clk_trim
Xbeb pie_n cke_b tsk_0 tsk_1 tsk_2 tsk_3 vdd vss clk_trim
Cw_ckd   ckd   vss 3f
Cw_ckd_b ckd_b vss 3f
Cw_cke   cke   vss 3f
Cw_cke_b cke_b vss 3f
Xdv1 ckd  ck4g  ck4g_b  vdd vss div2
Xdv2 ck4g ck2g  ck2g_b  vdd vss div2
Xdv3 ck2g ck1g  ck1g_b  vdd vss div2
Xdv4 ck1g ck500m ck500m_b vdd vss div2
Cw_ck4g   ck4g   vss 0.5f
Cw_ck4g_b ck4g_b vss 0.15f
Cw_ck2g   ck2g   vss 4.5f
Cw_ck2g_b ck2g_b vss 0.15f
Cw_ck1g   ck1g   vss 0.5f
Cw_ck1g_b ck1g_b vss 0.15f
Cw_ck500m ck500m vss 2f
Cw_ck500m_b ck500m_b vss 0.15f
Cw_pi_ip_0 pi_ip_0 vss 2f
Cw_pi_ip_1 pi_ip_1 vss 2f
Cw_pi_ip_2 pi_ip_2 vss 2f
Cw_pi_ip_3 pi_ip_3 vss 2f
Cw_pi_ip_e pi_ip_e vss 2f
Cw_pi_im_0 pi_im_0 vss 2f
Cw_pi_im_1 pi_im_1 vss 2f
Cw_pi_im_2 pi_im_2 vss 2f
Cw_pi_im_3 pi_im_3 vss 2f
Cw_pi_im_e pi_im_e vss 2f
Cw_pi_qp_0 pi_qp_0 vss 2f
Cw_pi_qp_1 pi_qp_1 vss 2f
Cw_pi_qp_2 pi_qp_2 vss 2f
Cw_pi_qp_3 pi_qp_3 vss 2f
Cw_pi_qp_e pi_qp_e vss 2f
Cw_pi_qm_0 pi_qm_0 vss 2f
Cw_pi_qm_1 pi_qm_1 vss 2f
Cw_pi_qm_2 pi_qm_2 vss 2f
Cw_pi_qm_3 pi_qm_3 vss 2f
Cw_pi_qm_e pi_qm_e vss 2f
Cw_tsk_0 tsk_0 vss 2f
Cw_tsk_1 tsk_1 vss 2f
Cw_tsk_2 tsk_2 vss 2f
Cw_tsk_3 tsk_3 vss 2f
.ends rx_clocks
