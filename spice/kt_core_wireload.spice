* Estimated wiring of a core of about 2,500 um2, until the core is drawn: DP/DN run ~30 um from the
* FIA pairs to the latch inputs, LP/LN ~60 um along a 63-unit trim array each.
.subckt kt_core_wireload DP DN LP LN VSSA
CWDP DP VSSA 3f
CWDN DN VSSA 3f
CWLP LP VSSA 8f
CWLN LN VSSA 8f
.ends kt_core_wireload
