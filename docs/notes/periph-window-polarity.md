# periph: CKE and CKEB swapped, VMID pulled down

## Failure

In the first netlist of the FIA's evaluation window the NOR's output was named CKEB and its
inverter's output CKE. The FIA's tails were then closed in reset and open during evaluation.
In reset the pairs conducted from DP/DN, which are held at VMID, and pulled VMID down to
0.37-0.66 V at VINN 1.1 V (kt_vmid can sink but only sources its bias current).

## Fix

The NOR drives CKE (high from CK rising to CKL rising) and the inverter CKEB. A probe of CKE
across one cycle (low in reset, high for 0.4 ns after CK rises) is the check.

The figures are from a plain deck of the clock buffer, FIA, VMID and latch while designing.
