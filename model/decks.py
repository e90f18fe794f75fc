# ============================================================================
# decks.py  block decks of the model at one corner
# ============================================================================
from pathlib import Path

from netlist import capacitance_vector, current_vector

TRANSFER_SWEEP = (-0.8, 0.8, 0.2)
RON_LEVELS = [0.55 + 0.1 * k for k in range(8)]
RON_CURRENT = 10e-6


def includes(header, netlist, root):
    return (f".include {Path(header).resolve()}\n"
            f".include {Path(netlist).resolve()}\n"
            f".include {Path(root, 'netlist', 'ocosh.spice').resolve()}\n")


# ============================================================================
# Hold-phase levels, shared by the amplifier decks
# ============================================================================
HOLD_LEVELS = """
vsup     vdd    0  {vdd}
vvcmsrc  vcmsrc 0  {vcm}
rvcm     vcmsrc vcm 50
vp1      p1     0  0
vp1b     p1b    0  {vdd}
vp1e     p1e    0  0
vp1eb    p1eb   0  {vdd}
vp2      p2     0  {vdd}
vp2b     p2b    0  0
vpark    park   0  0
vpd      pd     0  0
xbias    vdd    0  pd ibias bias
"""


# ============================================================================
# Amplifier DC transfer, slew currents and capacitors
# ============================================================================
def transfer_deck(header, netlist, root, tail, sinks, loads, cc2):
    """Input needed for each differential output, servoed at DC.

    tail, sinks and loads are the ota's first-stage tail cascode, its
    second-stage tail and the P-side loads; cc2 the P-side Cc2 capacitors."""
    start, stop, step = TRANSFER_SWEEP
    save_currents = []
    sums = []
    for name, group in (("i_tail", tail), ("i_sink2", sinks), ("i_load", loads)):
        terms = " + ".join(f"abs({current_vector(element)})" for element in group)
        save_currents += [current_vector(element) for element in group]
        sums.append(f"let {name} = {terms}\necho \"{name}_a = $&{name}\"")
    cc2_sum = " + ".join(capacitance_vector(element) for element in cc2)
    saves = "\n".join(f"save {vector}" for vector in save_currents)

    return f"""Ocosh model, amplifier DC transfer and slew currents
{includes(header, netlist, root)}{HOLD_LEVELS}
* ---- amplifier, hold state ----
xota     vdd    0  xinp xinn outp outn cmc vbcm ibias p1e ota

* ---- DC servo ----
* The input is driven so that the output difference follows vtarget. CMC
* takes OCM - VCM + VBCM, the level at which the CMFB's sense capacitors
* balance. Every point of the sweep needs gmin stepping (about 1.4 s at tt
* with the extracted ota), so the sweep is kept coarse.
vtarget  target 0  0
edo      do     0  outp outn 1
evi      vi     0  target do 10
exinp    xinp   vcm vi 0 0.5
exinn    xinn   vcm vi 0 -0.5
eocm     ocm    0  poly(2) outp 0 outn 0 0 0.5 0.5
ecmc     cmc    vbcm ocm vcm 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{saves}
save v(outp) v(outn) v(vi) v(vcm) v(vbcm)
op
let out_cm = (v(outp) + v(outn))/2
echo "transfer_out_cm_v = $&out_cm"
{chr(10).join(sums)}
let cc2 = {cc2_sum}
echo "cc2_f = $&cc2"
dc vtarget {start} {stop} {step}
let vd = v(outp) - v(outn)
let vin = v(vi)
wrdata transfer.txt vd vin
rusage time
.endc
.end
"""


# ============================================================================
# Hold configuration: loop gain, feedback factor, noise
# ============================================================================
def hold_deck(header, netlist, root):
    return f"""Ocosh model, hold configuration loop gain and noise
{includes(header, netlist, root)}{HOLD_LEVELS}
* ---- inputs, held off by the open input switches ----
vinsrc   insrc  0  {{vcm}}
rinp     insrc  inp 50
rinn     insrc  inn 50

* ---- top level in hold, built from its own subcircuits ----
xsidep   vdd 0 inp bpp tpp outp vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xsiden   vdd 0 inn bpn tpn outn vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xota     vdd 0 xinp xinn outp outn cmc vbcm ibias p1e ota
xcmfb    vdd 0 outp outn vcm vbcm cmc p1 p1b p2 p2b park cmfb
xclp     outp   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcvcm1   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcvcm2   vcm    0   sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
cwoutp   outp   0   30f
cwoutn   outn   0   30f
cwvcm    vcm    0   30f
cwcmc    cmc    0   30f
cwvbcm   vbcm   0   30f
cwibias  ibias  0   30f

* ---- loop opening at the amplifier inputs, double injection ----
vinjp    xinp   tpn  dc 0 ac 1
vinjn    xinn   tpp  dc 0 ac 1 180
iinjp    0      xinp dc 0 ac 0
iinjn    0      xinn dc 0 ac 0 180

* ---- DC paths, open at every frequency judged ----
* CMC takes OCM - VCM + VBCM at DC, the level at which the CMFB's sense
* capacitors balance, in place of the settled holds of the whole circuit.
* This keeps a microsecond of clocked whole circuit out of the model.
ltpp     tpp    vcm   1G
ltpn     tpn    vcm   1G
lop      outp   ocm   1G
lon      outn   ocm   1G
bcmcdc   cmcdc  0     v = v(ocm) - v(vcm) + v(vbcm)
lcmc     cmcdc  cmc   1G

btk      tk     0     v = temper + 273.15

* ---- operating-point probes: outputs, first-stage outputs, CMC, tail ----
xprobe1  0 outp            0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe2  0 outn            0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe3  0 xota.xp         0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe4  0 xota.xn         0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe5  0 cmc             0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprobe6  0 xota.xcore_tail 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pvgs = "[vgs]"
set probes = ( @m.xprobe1.msky130_fd_pr__nfet_01v8 @m.xprobe2.msky130_fd_pr__nfet_01v8
+ @m.xprobe3.msky130_fd_pr__nfet_01v8 @m.xprobe4.msky130_fd_pr__nfet_01v8
+ @m.xprobe5.msky130_fd_pr__nfet_01v8 @m.xprobe6.msky130_fd_pr__nfet_01v8 )
op
set oplevels = ( )
foreach probe $probes
  let level = $probe$pvgs
  set oplevels = ( $oplevels $&level )
end
let out_cm = (v(outp) + v(outn))/2
echo "hold_out_cm_v = $&out_cm"
let temp_k = v(tk)
echo "temp_k = $&temp_k"
let cs = @c.xsidep.xcs.c1[capacitance]
echo "cs_f = $&cs"
let cl = @c.xclp.c1[capacitance]
echo "cl_f = $&cl"
let csense = @c.xcmfb.xcsp.c1[capacitance] + @c.xcmfb.xcrp.c1[capacitance]
echo "csense_f = $&csense"

* ---- voltage injection ----
ac dec 20 1e3 10e9
let vx1 = (v(xinp) - v(xinn))/2
let iv1 = (i(vinjp) - i(vinjn))/2
let aol = (v(outp) - v(outn))/(v(xinp) - v(xinn))
set injv = $curplot

* ---- current injection ----
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1e3 10e9
let vx2 = (v(xinp) - v(xinn))/2
let iv2 = (i(vinjp) - i(vinjn))/2

* ---- loop gain, positive real at low frequency for negative feedback ----
let den   = 2*({{$injv}}.iv1*vx2 - {{$injv}}.vx1*iv2) + {{$injv}}.vx1 + iv2
let tl    = -1/(1 - 1/den)
let t_re  = real(tl)
let t_im  = imag(tl)
wrdata loop.txt t_re t_im
let beta_f = mag(tl/{{$injv}}.aol)
meas ac beta find beta_f at=10e6

* ---- output noise in hold, 1 MHz to 10 GHz ----
alter iinjp acmag = 0
alter iinjn acmag = 0
noise v(outp,outn) vinjp dec 20 1e6 10e9
let noise_band_uv = 1e6*onoise_total
echo "noise_band_uv = $&noise_band_uv"

* ---- operating point of the noise run against the op above ----
let noise_op_dev = 0
let k = 1
foreach probe $probes
  let noise_op_dev = max(noise_op_dev, abs($probe$pvgs - $oplevels[$&k]))
  let k = k + 1
end
let noise_op_dev_mv = 1e3*noise_op_dev
echo "noise_op_dev_mv = $&noise_op_dev_mv"
rusage time
.endc
.end
"""


# ============================================================================
# Track: phase timing and input switch resistance
# ============================================================================
def track_deck(header, netlist, root):
    """clkgen from CLK and PD as in the step bench, driving one bootsw per
    level, each with a test current drawn from its output."""
    switches = []
    for index, level in enumerate(RON_LEVELS):
        switches.append(f"vlev{index} lev{index} 0 {level:.3f}\n"
                        f"xswa{index} vdd 0 lev{index} outa{index} p1 p1b bootsw\n"
                        f"xca{index} outa{index} 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2\n"
                        f"ia{index} outa{index} 0 {RON_CURRENT:g}")
    reads = []
    for index in range(len(RON_LEVELS)):
        reads.append(f"meas tran va{index} find v(outa{index}) at=$&tread\n"
                     f"let ron{index} = ({RON_LEVELS[index]:.3f} - va{index})/{RON_CURRENT:g}\n"
                     f"echo \"ron_{index}_ohm = $&ron{index}\"")

    return f"""Ocosh model, phase timing and input switch resistance
{includes(header, netlist, root)}
vsup     vdd    0  {{vdd}}
vpd      pds    0  pwl(0 {{vdd}} 30n {{vdd}} 30.125n 0)
rpd      pds    pd 50
vclk     clks   0  pulse(0 {{vdd}} 49.9375n 125p 125p 24.875n 50n)
rclk     clks   clk 50
xclk     vdd 0 clk pd p1 p1b p1e p1eb p2 p2b park clkgen

* ---- phase loads of the whole circuit ----
* Both sampling sides and the CMFB load the phases as in the top level. The
* first-stage reset inside the ota stands as 250 fF on P1E, and the wire
* loads as in ocosh.
vvcm     vcm    0  {{vcm}}
xsidep   vdd 0 vcm bpp tpp outp vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xsiden   vdd 0 vcm bpn tpn outn vcm p1 p1b p1e p1eb p2 p2b ocosh_side
xcmfb    vdd 0 outp outn vcm vcm cmc p1 p1b p2 p2b park cmfb
xclp     outp   0  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln     outn   0  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rop      outp   vcm 1k
ron      outn   vcm 1k
cwp1     p1     0  30f
cwp1b    p1b    0  30f
cwp1e    p1e    0  280f
cwp1eb   p1eb   0  30f
cwp2     p2     0  30f
cwp2b    p2b    0  30f
cwpark   park   0  30f

* ---- one switch a level ----
{chr(10).join(switches)}

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(clk) v(p1) v(p1e) v(p2) {" ".join(f"v(outa{k})" for k in range(len(RON_LEVELS)))}
tran 20p 135n 0 50p
let half = mean(v(vdd))/2

* ---- phases after the second falling CLK edge ----
meas tran t0 when v(clk)=half fall=2
meas tran tp1e when v(p1e)=half fall=1 td=$&t0
meas tran tp2 when v(p2)=half rise=1 td=$&t0
let p1e_delay = tp1e - t0
let p2_delay = tp2 - t0
echo "p1e_delay_s = $&p1e_delay"
echo "p2_delay_s = $&p2_delay"

* ---- resistance 1 ns before the second falling edge, in track ----
let tread = t0 - 1n
{chr(10).join(reads)}
rusage time
.endc
.end
"""
