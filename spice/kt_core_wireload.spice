* kt_core_wireload: estimated wire-load capacitors on the core's inner nodes, used until the
* core is drawn. This file goes away once the core is drawn: the extracted netlist carries
* the real wiring (architecture: the drawn block loses its wire-load capacitors).
* Estimates for a ~2,500 um2 core: DP/DN run from the FIA pairs to the latch inputs (~30 um
* of metal 1/2, ~3 fF); LP/LN run along a 31-unit trim array each (~40 um, ~5 fF).
* The FIA reservoir plates are internal to kt_fia (not ports): their wiring is not modelled here.
.subckt kt_core_wireload DP DN LP LN VSSA
CWDP DP VSSA 3f
CWDN DN VSSA 3f
CWLP LP VSSA 5f
CWLN LN VSSA 5f
.ends kt_core_wireload
