* ------------------------------------------------------------------------------
* div23_tspc.spice   TSPC 2/3 divider cell with enable
* ------------------------------------------------------------------------------

.subckt div23_tspc in p mod_in en out mod_out rst_n vddd vssd

* ------------------------------------------------------------------------------
* Enable and program decode
* ------------------------------------------------------------------------------

* Reset holds the cell as a disabled cell is held, with out low and mod_out
* high, which is the state that begins a full count.
* hold = not (en and rst_n)
XMenp     enb      en       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMenq     enb      rst_n    vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMenn     enb      en       en_s     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMeno     en_s     rst_n    vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
* run = en and rst_n
XMrnp     run      enb      vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMrnn     run      enb      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* p inverter
XMpip     pb       p        vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static, minimum
XMpin     pb       p        vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static, minimum
* pe = p or not run, so a held cell keeps out low
XMpe1     pe       pb       vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static nand
XMpe2     pe       run      vddd     vddd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static nand
XMpe3     pe       pb       pe_s     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMpe4     pe_s     run      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series

* ------------------------------------------------------------------------------
* Modulus flip-flop, D = out and mod_in, or not run
* ------------------------------------------------------------------------------

* first stage
XMm1a     m_s1     enb      vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMm1b     m_s2     out      m_s1     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMm1c     m_s2     mod_in   m_s1     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMm1d     m_x1     in       m_s2     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMm1e     m_x1     out      m_s3     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMm1f     m_s3     mod_in   vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMm1g     m_x1     enb      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static override
* second stage
XMm2a     m_x2     in       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; precharge
XMm2b     m_x2     m_x1     m_s4     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; fast discharge against output glitch
XMm2c     m_s4     in       vssd     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; fast discharge against output glitch
* third stage
XMm3a     m_x3     m_x2     vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; output pull-up
XMm3b     m_x3     in       m_s5     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; weaker than second stage
XMm3c     m_s5     m_x2     vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; weaker than second stage
* held cell forces mod_out high
XMm3d     m_x3     enb      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static hold while the clock stops
* output
XMmop     mod_out  m_x3     vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drives retiming and cell 0
XMmon     mod_out  m_x3     vssd     vssd  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives retiming and cell 0

* ------------------------------------------------------------------------------
* Output flip-flop, D = not out and not (mod_out and pe)
* ------------------------------------------------------------------------------

* first stage
XMa1a     a_s1     out      vddd     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMa1b     a_s2     mod_out  a_s1     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMa1c     a_s2     pe       a_s1     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMa1d     a_x1     in       a_s2     vddd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; three-high pull-up
XMa1e     a_x1     out      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; single pull-down
XMa1f     a_x1     mod_out  a_s3     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
XMa1g     a_s3     pe       vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; two in series
* second stage
XMa2a     a_x2     in       vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; precharge
XMa2b     a_x2     a_x1     a_s4     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; fast discharge against output glitch
XMa2c     a_s4     in       vssd     vssd  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; fast discharge against output glitch
* third stage
XMa3a     a_x3     a_x2     vddd     vddd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1    ps=3.1    ; output pull-up
XMa3b     a_x3     in       a_s5     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; weaker than second stage
XMa3c     a_s5     a_x2     vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; weaker than second stage
* held cell forces out low
XMa3d     a_x3     enb      vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   ; static hold while the clock stops
* output, two inverters because the third stage already holds A
XMa4p     a_x4     a_x3     vddd     vddd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; light load on the dynamic node
XMa4n     a_x4     a_x3     vssd     vssd  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; light load on the dynamic node
XMaop     out      a_x4     vddd     vddd  sky130_fd_pr__pfet_01v8      w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58   ; clocks the next cell
XMaon     out      a_x4     vssd     vssd  sky130_fd_pr__nfet_01v8      w=1.25  l=0.15  ad=0.362  as=0.362  pd=3.08   ps=3.08   ; clocks the next cell

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_out    out      vssd     3f       ; next cell clock and local logic
cw_mod    mod_out  vssd     2f       ; local logic and previous cell

.ends div23_tspc
