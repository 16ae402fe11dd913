* Behaviour model in the conversion run's conditions: 50 ohm sources, IF load, trim at code 32
* The deck sets amp and alo; measure.model sets the model's parameters.

VDD vdd 0 {vdd}
CLP ifp 0 0.5p
CLN ifn 0 0.5p
RIF ifp ifn 10k

VLOP los_p 0 dc 0 sin(0 {alo/2} 1.79e9)
VLON los_n 0 dc 0 sin(0 {-alo/2} 1.79e9)
RLOP los_p lop 50
RLON los_n lon 50

NMIX vdd 0 rfp rfn lop lon ifp ifn t0 t1 t2 t3 t4 t5 half schimix_model
.model schimix_model schimix
+ g_rf={g_rf} c_rf={c_rf} a_rf={a_rf} g_lo={g_lo} c_lo={c_lo} a_lo={a_lo}
+ gm={gm} i_sat={i_sat} v_sw={v_sw}
+ k_fold={k_fold} f_fold={f_fold} i_branch={i_branch} ic_fold={ic_fold}
+ beta={beta} alpha={alpha} v_t={v_t} v_soft={v_soft} c_out={c_out} g_cross={g_cross}
+ i_os={i_os} i_lsb={i_lsb} i_half={i_half}

VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VHALF half 0 {vdd}
