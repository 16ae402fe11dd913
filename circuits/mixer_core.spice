* Mixer core: transconductor, quad and folded load
* Finger counts follow the drawn core (layout/mixer_core.py), so both use the same model bins
.subckt mixer_core VDD VSS GP GN LP LN IFP IFN NBIAS NCAS PBIAS PCAS
XGM VSS DP DN GP GN NBIAS NCAS rf_transconductor
XQ VSS DP DN LP LN FP FN lo_quad
XLD VDD VSS FP FN IFP IFN PBIAS PCAS folded_load
.ends mixer_core
