* feedback divider: CML 2/3 cell, converter, three TSPC 2/3 cells, retiming flop
.subckt divider vdd vdd_cml vss ibias_cml ibias_conv clkp clkn p0 p1 p2 n16 restart fb

* first cell at the output clock rate
xcell1 vdd vdd_cml vss ibias_cml clkp clkn p0 mod2 c1p c1n divider_cml_cell
xconv vdd vdd_cml vss ibias_conv c1p c1n q1 cml_to_cmos

* CMOS cells
xcell2 vdd vss q1 p1 mod3 mod2 q2 restart_b divider_tspc_cell
xcell3 vdd vss q2 p2 mod3x mod3 q3 restart_b divider_tspc_cell
xcell4 vdd vss q3 vss vdd mod4 q4 restart_b divider_tspc_cell

* restart
* While restart is high the TSPC cells hold out and modout at 0, the first cell divides by 2 and
* the retiming flop clears, so no fb edge leaves. The count starts again when restart falls, and
* its first edge ripples through the cells at the next q1 edge, which is where a count starts.
* The hold must end while q1 is low, when the cells' output stages hold their state, so restart
* is taken on the falling edge of q1 (released within 0.3 ns of it, inside the low phase of at
* least one output period).
xq1b q1b q1 vdd vss sg13g2_inv_1
xrestart restart_q restart_bq q1b restart restart_tie vdd vss sg13g2_dfrbp_1
xrestarttie restart_tie vdd vss sg13g2_tiehi
* buf_2: twelve gates of the three cells, about 8 fF
xrestartbuf restart_b restart_bq vdd vss sg13g2_buf_2

* range extension: with n16 low the third cell ends the chain
xinv16 n16b n16 vdd vss sg13g2_inv_1
xext mod3x mod4 n16b vdd vss sg13g2_or2_1

* the last cell's long phase, retimed on the converted first-cell clock
xsel fbd q3 q4 n16 vdd vss sg13g2_mux2_1
xretime vdd vss q1 fbd fbq divider_retime

* fb driver
* The detector's input buffer is slower on a slower edge (about 0.6 ps a ps), so fb must reach it
* with edges like ref's. The flop's own output gave 44 ps edges and a zero 13 ps early at typical;
* buf_8 gives 15 to 24 ps over the corners against ref's 24 ps.
xfbdrive fb fbq vdd vss sg13g2_buf_8
.ends
