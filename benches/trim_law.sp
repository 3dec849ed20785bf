Keatrip trim_law: trip point against an ideal capacitor Cx on LP, code 0
* Design bench (architecture: trim law). kt_core at code 0 (all enables low); an ideal
* capacitor of x times LP's own capacitance is added on LP, x = 0 .. 3, and the trip point is
* found at each x. LP's own capacitance (node_cap_ff) is the small-signal capacitance of LP
* at the reset operating point (CK low, LP held at VDDA), from an .ac at 1 GHz: the latch
* devices, the off transmission gates of the code-0 trim array and the wire-load estimate.
* Trip point: successive approximation on VINP - VINN inside one transient per x (13 steps,
* 0.012 mV resolution over -10..+90 mV). Each step sets the input while CK is low, lets one
* cycle settle and judges the next: LP below LN at the end of the high phase means TRIP = 1
* (VINP above the trip point). The ideal capacitor is a 1 fF capacitor scaled by a current
* mirror (FCX) whose gain is altered between runs, so one deck covers every x.
* Supplied by signoff: models, corner (.temp), leaf netlists and the parameter vdd.
.include $ROOT/spice/kt_core.spice
.param vcm=0.9

VDD VDDA 0 {vdd}
VSS VSSA 0 0
* ideal clock pair, 200 MHz, 100 ps edges; CK rises at 2.5 ns + n*5 ns
VCK CK 0 PULSE(0 {vdd} 2.5n 100p 100p 2.4n 5n)
VCKB CKB 0 PULSE({vdd} 0 2.5n 100p 100p 2.4n 5n)
* VINN at the threshold vcm; VINP = VINN + VDIF; each through 1 kOhm
VIN VINN 0 {vcm}
VDIF VINP VINN dc 0
RIP VINP INP 1k
RIN VINN INN 1k
XC INP INN CK CKB LP LN VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA VSSA
+ VSSA VSSA VSSA VSSA VSSA VSSA VSSA VDDA VSSA kt_core
* ideal added load on LP: a 1 fF reference capacitor driven with v(LP), its current mirrored
* into LP with gain Cx/1fF (FCX gain is set between runs: Cx in fF)
ECX cxm 0 LP 0 1
VCXS cxm cxr dc 0
CCX cxr 0 1f
FCX LP 0 VCXS 0
* AC probe for LP's own capacitance (zero in the transient)
ICAP 0 LP dc 0 ac 1
.ic v(LP)={vdd} v(LN)={vdd}
.save v(LP) v(LN)

.control
set num_threads=1
* LP's own capacitance at the reset operating point
ac lin 1 1g 1g
let cnode = imag(1/v(lp))/(2*pi*1e9)
let cnode_ff = cnode*1e15
echo "node_cap_ff = $&cnode_ff"
set cnf = "$&cnode_ff"
destroy all
compose xs values 0 0.25 0.5 1 1.5 2 3
let ic = 0
foreach nm 0 0p25 0p5 1 1p5 2 3
  let cxv = xs[ic]*$cnf
  alter fcx gain = $&cxv
  delete all
  let k = 0
  while k < 13
    let tr = 10n*k + 9.9n
    let ta = 10n*k + 10.5n
    stop when time = $&tr
    stop when time = $&ta
    let k = k + 1
  end
  let lo = -0.01
  let hi = 0.09
  let vd = (lo+hi)/2
  alter vdif dc = $&vd
  tran 20p 131n
  let k = 0
  while k < 13
    let n1 = length(v(lp)) - 1
    if v(lp)[n1] < v(ln)[n1]
      let hi = vd
    else
      let lo = vd
    end
    resume
    let vd = (lo+hi)/2
    alter vdif dc = $&vd
    let k = k + 1
    resume
  end
  let trip = 1000*(lo+hi)/2
  echo "trip_mv_x$nm = $&trip"
  destroy all
  let ic = ic + 1
end
let ncyc = 7*(13*10+1)/5
echo "cycles = $&ncyc"
.endc
.end
