* ------------------------------------------------------------------------------
* mod_retime.spice   modulus word clamp and end-of-count register
* ------------------------------------------------------------------------------

.subckt mod_retime w0 w1 w2 w3 w4 eoc p0 p1 p2 p3 ext2 ext3 rst_n vddd vssd

* ------------------------------------------------------------------------------
* Clamp to 5..16
* ------------------------------------------------------------------------------

* complements of the top bits
XMw4p     w4b      w4       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMw4n     w4b      w4       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMw3p     w3b      w3       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMw3n     w3b      w3       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* ub = not (w2 and (w1 or w0)), low when the word is 5..7 or more
XMu1p     u_s      w1       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; two in series
XMu2p     ub       w0       u_s      vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; two in series
XMu3p     ub       w2       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMu1n     ub       w1       u_t      vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMu2n     ub       w0       u_t      vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMu3n     u_t      w2       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
* low = word below 5
XMl1p     lowb     w4b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMl2p     lowb     w3b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMl3p     lowb     ub       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMl1n     lowb     w4b      l_s1     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
XMl2n     l_s1     w3b      l_s2     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
XMl3n     l_s2     ub       vssd     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
XMlop     low      lowb     vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMlon     low      lowb     vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* d3 = w3 and not w4
XMd3a     d3_s     w3b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; two in series
XMd3b     d3       w4       d3_s     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; two in series
XMd3c     d3       w3b      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMd3d     d3       w4       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* d2b = not (w2 and not w4, or low)
XMd2a     d2_s     w2       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd2b     d2_s     w4b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd2c     d2b      low      d2_s     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd2d     d2b      w2       d2_t     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMd2e     d2_t     w4b      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMd2f     d2b      low      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* d0b = not (w0 and not w4, or low)
XMd0a     d0_s     w0       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd0b     d0_s     w4b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd0c     d0b      low      d0_s     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMd0d     d0b      w0       d0_t     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMd0e     d0_t     w4b      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMd0f     d0b      low      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* d1b = not (w1 and not w4 and not low)
XMd1a     d1b      w1       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMd1b     d1b      w4b      vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMd1c     d1b      lowb     vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMd1d     d1b      w1       d1_s     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
XMd1e     d1_s     w4b      d1_t     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
XMd1f     d1_t     lowb     vssd     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; three in series
* e2b = not (w4 or w3)
XMe2a     e2_s     w4       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMe2b     e2b      w3       e2_s     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; two in series
XMe2c     e2b      w4       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMe2d     e2b      w3       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

XMck1p    ckb      eoc      vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 12 slave gates
XMck1n    ckb      eoc      vssd     vssd  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives 12 slave gates
XMck2p    ck       ckb      vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 12 slave gates
XMck2n    ck       ckb      vssd     vssd  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives 12 slave gates

* The masters have their own clock, held transparent by reset. eoc is high
* under reset, so the slaves are transparent too and the register passes the
* clamped word, which the first count after release then uses.
XMcm1p    ckmb     eoc      vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 10 gates, as fast as the slave clock
XMcm1q    ckmb     rst_n    vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 10 gates, as fast as the slave clock
XMcm1n    ckmb     eoc      ckm_s    vssd  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series, twice the inverter
XMcm1o    ckm_s    rst_n    vssd     vssd  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; two in series, twice the inverter
XMcm2p    ckm      ckmb     vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives 10 gates
XMcm2n    ckm      ckmb     vssd     vssd  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives 10 gates

* ------------------------------------------------------------------------------
* Register, master transparent while eoc is low
* ------------------------------------------------------------------------------

* p0
XMr0a     r0_m1    ckmb     d0b      vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr0b     r0_m1    ckm      d0b      vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr0cp    r0_m2    r0_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr0cn    r0_m2    r0_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr0dp    r0_m1k   r0_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr0dn    r0_m1k   r0_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr0e     r0_m1    ckm      r0_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr0f     r0_m1    ckmb     r0_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr0g     r0_s1    ck       r0_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr0h     r0_s1    ckb      r0_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr0ip    r0_s2    r0_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr0in    r0_s2    r0_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr0jp    r0_s1k   r0_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr0jn    r0_s1k   r0_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr0k     r0_s1    ckb      r0_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr0l     r0_s1    ck       r0_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr0op    p0       r0_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr0on    p0       r0_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire
* p1
XMr1a     r1_m1    ckmb     d1b      vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr1b     r1_m1    ckm      d1b      vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr1cp    r1_m2    r1_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr1cn    r1_m2    r1_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr1dp    r1_m1k   r1_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr1dn    r1_m1k   r1_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr1e     r1_m1    ckm      r1_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr1f     r1_m1    ckmb     r1_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr1g     r1_s1    ck       r1_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr1h     r1_s1    ckb      r1_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr1ip    r1_s2    r1_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr1in    r1_s2    r1_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr1jp    r1_s1k   r1_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr1jn    r1_s1k   r1_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr1k     r1_s1    ckb      r1_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr1l     r1_s1    ck       r1_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr1op    p1       r1_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr1on    p1       r1_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire
* p2
XMr2a     r2_m1    ckmb     d2b      vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr2b     r2_m1    ckm      d2b      vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr2cp    r2_m2    r2_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr2cn    r2_m2    r2_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr2dp    r2_m1k   r2_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr2dn    r2_m1k   r2_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr2e     r2_m1    ckm      r2_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr2f     r2_m1    ckmb     r2_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr2g     r2_s1    ck       r2_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr2h     r2_s1    ckb      r2_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr2ip    r2_s2    r2_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr2in    r2_s2    r2_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr2jp    r2_s1k   r2_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr2jn    r2_s1k   r2_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr2k     r2_s1    ckb      r2_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr2l     r2_s1    ck       r2_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr2op    p2       r2_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr2on    p2       r2_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire
* p3
XMr3a     r3_m1    ckmb     d3       vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr3b     r3_m1    ckm      d3       vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr3cp    r3_m2    r3_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr3cn    r3_m2    r3_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr3dp    r3_m1k   r3_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr3dn    r3_m1k   r3_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr3e     r3_m1    ckm      r3_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr3f     r3_m1    ckmb     r3_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr3g     r3_s1    ck       r3_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr3h     r3_s1    ckb      r3_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr3ip    r3_s2    r3_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr3in    r3_s2    r3_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr3jp    r3_s1k   r3_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr3jn    r3_s1k   r3_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr3k     r3_s1    ckb      r3_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr3l     r3_s1    ck       r3_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr3op    p3       r3_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr3on    p3       r3_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire
* ext2
XMr4a     r4_m1    ckmb     e2b      vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr4b     r4_m1    ckm      e2b      vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr4cp    r4_m2    r4_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr4cn    r4_m2    r4_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr4dp    r4_m1k   r4_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr4dn    r4_m1k   r4_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr4e     r4_m1    ckm      r4_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr4f     r4_m1    ckmb     r4_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr4g     r4_s1    ck       r4_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr4h     r4_s1    ckb      r4_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr4ip    r4_s2    r4_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr4in    r4_s2    r4_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr4jp    r4_s1k   r4_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr4jn    r4_s1k   r4_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr4k     r4_s1    ckb      r4_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr4l     r4_s1    ck       r4_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr4op    ext2     r4_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr4on    ext2     r4_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire
* ext3
XMr5a     r5_m1    ckmb     w4b      vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; input gate
XMr5b     r5_m1    ckm      w4b      vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; input gate
XMr5cp    r5_m2    r5_m1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr5cn    r5_m2    r5_m1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr5dp    r5_m1k   r5_m2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr5dn    r5_m1k   r5_m2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr5e     r5_m1    ckm      r5_m1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr5f     r5_m1    ckmb     r5_m1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr5g     r5_s1    ck       r5_m2    vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; slave gate
XMr5h     r5_s1    ckb      r5_m2    vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; slave gate
XMr5ip    r5_s2    r5_s1    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMr5in    r5_s2    r5_s1    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
XMr5jp    r5_s1k   r5_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr5jn    r5_s1k   r5_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42   ps=1.42   ; weak keeper
XMr5k     r5_s1    ckb      r5_s1k   vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr5l     r5_s1    ck       r5_s1k   vddd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeper gate
XMr5op    ext3     r5_s2    vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94   ps=3.94   ; drives a cell input and wire
XMr5on    ext3     r5_s2    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; drives a cell input and wire

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_ck     ck       vssd     6f       ; clock spine
cw_ckb    ckb      vssd     6f       ; clock spine
cw_ckm    ckm      vssd     4f       ; master clock spine
cw_ckmb   ckmb     vssd     4f       ; master clock spine
cw_p0     p0       vssd     4f       ; route to the divider cells
cw_p1     p1       vssd     4f       ; route to the divider cells
cw_p2     p2       vssd     4f       ; route to the divider cells
cw_p3     p3       vssd     4f       ; route to the divider cells
cw_ext2   ext2     vssd     4f       ; route to the divider cells
cw_ext3   ext3     vssd     4f       ; route to the divider cells

.ends mod_retime
