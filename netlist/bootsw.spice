* ============================================================================
* bootsw.spice  bootstrapped NMOS input switch, isolated p-wells
* ============================================================================
* The boosted gate reaches VDD + IN (about 3.1 V at ff_cold), so every device
* touching it or the boost capacitor top plate takes its own body: NMOS in
* isolated p-wells on their sources, PMOS with their n-wells on the top plate
* or on the higher of the top plate and VDD.

.subckt bootsw VDD VSS IN OUT P1 P1B

* ---- main switch ---------------------------------------------------------
* Body on the bottom plate, which follows IN in track and sits at VSS in hold.
XMSW    IN   GATE  OUT   BOT   sky130_fd_pr__nfet_01v8     L=0.15 W=20  nf=4 ad=2.90 as=4.35 pd=21.16 ps=31.74  $ Ron 41 ohm at ss_cold over 0.6 to 1.2 V

* ---- boost capacitor -----------------------------------------------------
XCB     TOP  BOT   sky130_fd_pr__cap_mim_m3_1  W=15.7 L=15.7  $ 0.5 pF, 16x the 30 fF gate of XMSW
XMCHG   TOP  GATE  VDD   WCHG  sky130_fd_pr__pfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ recharges the boost capacitor in hold
XMBOT   BOT  P1B   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ bottom plate and well to VSS in hold
XMCLN   BOT  CLAMP VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=8   nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74 $ bottom plate clamp, see below
XMIN    IN   GATE  BOT   BOT   sky130_fd_pr__nfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ bottom plate to IN in track, VGS held at VDD

* ---- charge device well -------------------------------------------------
* The well of XMCHG goes to VDD in hold and to the top plate in track. On the
* top plate for good, its source junction carried the whole charge of the
* boost capacitor while VDD ramped from 0 V with the gate parked at VSS, about
* 0.16 mA at tt on a 10 ns ramp, because the top plate trails VDD until the
* channel turns on. Now only the well itself is charged that way.
XMWV    WCHG GATE  VDD   WCHG  sky130_fd_pr__pfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ well to VDD in hold and at power-up
XMWT    WCHG GX    TOP   WCHG  sky130_fd_pr__pfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ well to the top plate in track, at 1 um the plate's rise forward biased XMCHG's drain 0.27 V

* ---- gate drive ----------------------------------------------------------
* XMXK turns XMGATE on slowly at the start of track. A fast turn-on drags
* the top plate, and with it GX and the bottom plate, below VSS by more than
* the 60 mV that the rating leaves at ff_cold.
* XMXP's channel charge lands on GX when P1 rises, with the gate still at
* VSS, and lifted GX 54 mV above VDD at ff_cold. XMGXC and the gate of XMWT
* hold the kick to about 20 mV. XMGXC sits between GX and the bottom plate,
* which XMBOT holds at VSS through that edge and which GX follows in track.
* A larger XMGXC delays XMGATE, and the gate then floats longer at the start
* of track and sags further below VSS.
XMGATE  GATE GX    TOP   TOP   sky130_fd_pr__pfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ top plate to gate in track
XMXP    GX   P1    VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, its channel charge kicks GX when P1 rises
XMXK    GX   P1    BOT   BOT   sky130_fd_pr__nfet_01v8     L=0.5  W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ weak on purpose
XMXN    GX   GATE  BOT   BOT   sky130_fd_pr__nfet_01v8     L=1    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps GX on the bottom plate in track, weaker than XMXP
XMGXC   BOT  GX    BOT   BOT   sky130_fd_pr__nfet_01v8     L=1    W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58  ps=3.58  $ MOS load, about 13 fF

* ---- gate discharge ------------------------------------------------------
* The cascode gate sits at VDD, so neither device sees the boosted level
* across a terminal pair. XMDC shares the bottom-plate well, which stays
* within VDD of the gate. A p-well of its own on CASC stalled the transient
* solver at the start of track.
* The discharge waits for P1BD, about 0.1 ns. By then the bottom plate is at
* VSS and GX at VDD, so XMGATE is off and the gate charge is not drawn
* through the boost capacitor, which would pull the bottom plate below VSS.
* At the start of track XMDIS turns off while the gate floats at VSS, and its
* channel charge pulled the gate 45 to 50 mV below VSS at 2 um with XMGXC in
* place. At 1 um, with the dummy XMDSC on the inverse edge, the gate sags
* 33 mV, part of it the bottom plate of Cs moving through XMSW's overlap.
XMDC    GATE VDD   CASC  BOT   sky130_fd_pr__nfet_01v8     L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16  $ discharge cascode
XMDIS   CASC P1B   DIS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ narrow, see above
XMDSC   CASC P1BN  CASC  VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ dummy, takes back part of XMDIS's charge
XMDLY   DIS  P1BD  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ at the bottom, so CASC does not kick P1BD
XMD1P   P1BN P1B   VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum-length delay pair
XMD1N   P1BN P1B   VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P   P1BD P1BN  VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ minimum length, long-L gates kicked P1BD 0.17 V above VDD
XMD2N   P1BD P1BN  VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMDCN   VSS  P1BD  VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=6   nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16  $ MOS load, P1BN's edge kicked P1BD 58 mV above VDD
XMBNC   VSS  P1BN  VSS   VSS   sky130_fd_pr__nfet_01v8     L=1    W=2   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ MOS load, P1B's edge kicked P1BN 38 mV above VDD

* ---- bottom-plate clamp -------------------------------------------------
* XMCLN keeps the bottom plate at VSS until the gate is up at the start of
* track. Left floating, the plate follows the charge drawn by the gate and
* dips about 0.2 V below VSS, which overstresses XMXK at ff_cold. CASC rises
* only once the gate is up, so its inverse releases the clamp.
XMCLP   CLAMP CASC VDD   VDD   sky130_fd_pr__pfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter
XMCLI   CLAMP CASC VSS   VSS   sky130_fd_pr__nfet_01v8     L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- well junctions ------------------------------------------------------
* The isolated p-wells sit in a deep n-well on VDD. The kit has no n-well to
* substrate diode, so the deep n-well diode stands in for the n-wells of XMGATE
* on the top plate and of XMCHG, XMWV and XMWT on WCHG.
* The p-well diode (pw2dn) is left off BOT: with its area in um2 the model's
* series resistance comes to about 1e-11 ohm, which stalls the transient
* solver at ss_cold. Its reverse-biased load on BOT is about 20 fF.
XDTOP   VSS  TOP   sky130_fd_pr__model__parasitic__diode_ps2dn area=15  perim=16
XDCHG   VSS  WCHG  sky130_fd_pr__model__parasitic__diode_ps2dn area=25  perim=20
XDDNW   VSS  VDD   sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44

* ---- wire loads ----------------------------------------------------------
CWTOP   TOP  VSS   2f
CWBOT   BOT  VSS   2f
CWGATE  GATE VSS   2f
CWGX    GX   VSS   2f
CWCASC  CASC VSS   2f
CWWCHG  WCHG VSS   2f
CWCLAMP CLAMP VSS  2f
CWDIS   DIS  VSS   2f
CWP1BN  P1BN VSS   2f
CWP1BD  P1BD VSS   2f

.ends bootsw
