* ---------------------------------------------------------------------------
* cint_drive.spice    kit-cell switch drivers of one integrator
* ---------------------------------------------------------------------------
.subckt cint_drive hold st0 st1 st2 st3 phi_int samp_top samp_bot
+ rst rstb ca0 ca1 ca2 ca3 cb0 cb1 cb2 cb3 phi phib stop sbot sbotb vdd vss

* ---------------------------------------------------------------------------
* Break-before-make between the pairs and reset
* ---------------------------------------------------------------------------
* The cross-coupled NOR pair lets the pairs connect only once reset has
* fallen, and reset rise only once the pairs are off, one gate apart.
xholdn    holdn  hold          vdd vss sg13g2_inv_1
xconn     conn   holdn  reset  vdd vss sg13g2_nor2_1
xreset    reset  hold   conn   vdd vss sg13g2_nor2_1
xrst      rst    reset         vdd vss sg13g2_buf_2
xrstb     rstb   reset         vdd vss sg13g2_inv_2

* ---------------------------------------------------------------------------
* Swap enables, pair A in mode k and pair B in mode k+1
* ---------------------------------------------------------------------------
* ca(k) and cb(k+1) are the same function, so they share one NAND and each
* plate group gets its own inverter, as strong as the output stage of an
* and2_1 (16 um of switch gates each).
xsel0     sel0   conn   st0    vdd vss sg13g2_nand2_1
xsel1     sel1   conn   st1    vdd vss sg13g2_nand2_1
xsel2     sel2   conn   st2    vdd vss sg13g2_nand2_1
xsel3     sel3   conn   st3    vdd vss sg13g2_nand2_1
xca0      ca0    sel0          vdd vss sg13g2_inv_1
xca1      ca1    sel1          vdd vss sg13g2_inv_1
xca2      ca2    sel2          vdd vss sg13g2_inv_1
xca3      ca3    sel3          vdd vss sg13g2_inv_1
xcb0      cb0    sel3          vdd vss sg13g2_inv_1
xcb1      cb1    sel0          vdd vss sg13g2_inv_1
xcb2      cb2    sel1          vdd vss sg13g2_inv_1
xcb3      cb3    sel2          vdd vss sg13g2_inv_1

* ---------------------------------------------------------------------------
* Sampling and integration phases
* ---------------------------------------------------------------------------
* phi is gated by conn, so the sampling and DAC plates meet the virtual
* ground only after reset has released it. From separate buffers phi rose
* 90 to 110 ps before rst fell, and the reset switch took part of the charge.
xphig     phig   phi_int conn  vdd vss sg13g2_nand2_2
xphi      phi    phig          vdd vss sg13g2_inv_4
xphib     phib   phig          vdd vss sg13g2_buf_4
xstop     stop   samp_top      vdd vss sg13g2_buf_2
xsbot     sbot   samp_bot      vdd vss sg13g2_buf_4
xsbotb    sbotb  samp_bot      vdd vss sg13g2_inv_4
.ends cint_drive
