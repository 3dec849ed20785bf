kt_core extracted: input offset at code 0
* The drawn core under its own clock buffer and VMID reference (schematics), 200 MHz, no
* mismatch, VINN at vcm. INP - INN is held for nine cycles (eight to reach the periodic state,
* as the benches' warm-up, and one judged at the end of its high phase); seven bisections
* from +-8 mV find the input at which the decision turns, to 0.13 mV. What is found is the
* offset that the layout's parasitics add: the schematic is symmetric, so without mismatch
* it has none.
.param vcm=0.9
.include ../build/netlist/kt_clkbuf.spice
.include ../build/netlist/kt_vmid.spice
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Vinn inn 0 {vcm}
Vdif inp inn 0
xclk clk ck ckb ckl ckr ckp ckpb cke ckeb vdda vssa kt_clkbuf
xvmid vmid vdda vssa kt_vmid
xdut inp inn ck ckb cke ckeb ckp ckpb ckl vmid lp ln vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+ vssa vssa vssa vssa
+ vdda vssa kt_core
.control
save v(lp) v(ln)
let lo = -8e-3
let hi = 8e-3
let n = 0
repeat 7
  let mid = (lo + hi) / 2
  alter vdif dc = mid
  tran 10p 44n 0 100p
  * the ninth high phase ends at 43.5 ns: LP below LN means INP won
  meas tran dl find v(ln) at=43.45n
  meas tran dp find v(lp) at=43.45n
  if dl > dp
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
  destroy all
end
let offset_mv = (lo + hi) / 2 * 1000
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "bisections = $&n"
.endc
.end
