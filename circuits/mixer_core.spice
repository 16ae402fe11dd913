* Mixer core: transconductor, quad and folded load
.subckt mixer_core VDD VSS GP GN LP LN IFP IFN NBIAS NCAS PBIAS PCAS
XGM VSS DP DN GP GN NBIAS NCAS rf_transconductor
XQ VSS DP DN LP LN FP FN lo_quad
XLD VDD VSS FP FN IFP IFN PBIAS PCAS folded_load

* wire-load estimates until the core is drawn
CWDP DP VSS 15f
CWDN DN VSS 15f
CWFP FP VSS 25f
CWFN FN VSS 25f
CWIP IFP VSS 20f
CWIN IFN VSS 20f
CWGP GP VSS 10f
CWGN GN VSS 10f
CWLP LP VSS 15f
CWLN LN VSS 15f
.ends mixer_core
