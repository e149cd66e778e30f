* ==========================================================================
* comparator.spice  StrongARM comparator with NAND SR latch
* ==========================================================================

.subckt comparator inp inm clk out vdd vss

* ------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------

xnclk1     clkn       clk        vss        vss        sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ light load on the clk pin
xpclk1     clkn       clk        vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ light load on the clk pin
xnclk2     strobe     clkn       vss        vss        sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives tail and four precharge gates
xpclk2     strobe     clkn       vdd        vdd        sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ drives tail and four precharge gates

* ------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------

xntail     tail       strobe     vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ weak tail: latch offset 0.2x at the input

* Input pair
xninp      fallp      inp        tail       vss        sky130_fd_pr__nfet_01v8 w=5   l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 5 um2: 2.1 mV pair sigma, 25 fC kickback
xninm      fallm      inm        tail       vss        sky130_fd_pr__nfet_01v8 w=5   l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 5 um2: 2.1 mV pair sigma, 25 fC kickback

* Cross-coupled pairs
xnlatchp   decidem    decidep    fallp      vss        sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 um2: 0.7 mV sigma at the input
xnlatchm   decidep    decidem    fallm      vss        sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 um2: 0.7 mV sigma at the input
xplatchp   decidem    decidep    vdd        vdd        sky130_fd_pr__pfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 um2: under 0.1 mV at the input
xplatchm   decidep    decidem    vdd        vdd        sky130_fd_pr__pfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 um2: under 0.1 mV at the input

* Precharge while clk is low
xpchargep  decidem    strobe     vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge in a few ns
xpchargem  decidep    strobe     vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge in a few ns
xpchargefp fallp      strobe     vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clears memory on the pair drains
xpchargefm fallm      strobe     vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clears memory on the pair drains

* ------------------------------------------------------------
* Decision buffers
* ------------------------------------------------------------

* Two inverters on each side keep the state-dependent gate load of the SR
* latch off decidep and decidem. Loaded directly, the latch steered the
* next decision by more than 10 mV toward the opposite answer.
xnbufm1    setpulse   decidem    vss        vss        sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ small, equal load on both sides
xpbufm1    setpulse   decidem    vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, equal load on both sides
xnbufm2    setb       setpulse   vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives one NAND input
xpbufm2    setb       setpulse   vdd        vdd        sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives one NAND input
xnbufp1    resetpulse decidep    vss        vss        sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ small, equal load on both sides
xpbufp1    resetpulse decidep    vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, equal load on both sides
xnbufp2    resetb     resetpulse vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives one NAND input
xpbufp2    resetb     resetpulse vdd        vdd        sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives one NAND input

* ------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------

* setb falls when inp > inm, which sets held and clears heldn.
xnsetb     setstack   setb       vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ NAND stack
xnset      held       heldn      setstack   vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ NAND stack
xpsetb     held       setb       vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ unit gate
xpset      held       heldn      vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ unit gate
xnresetb   resetstack resetb     vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ NAND stack
xnreset    heldn      held       resetstack vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ NAND stack
xpresetb   heldn      resetb     vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ unit gate
xpreset    heldn      held       vdd        vdd        sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ unit gate

* ------------------------------------------------------------
* Output driver
* ------------------------------------------------------------

xnout      out        heldn      vss        vss        sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one gate load
xpout      out        heldn      vdd        vdd        sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ one gate load

.ends comparator
