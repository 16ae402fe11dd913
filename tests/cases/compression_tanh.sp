Compression search test: a tanh stage with a known 1 dB point
* The IF tone is the RF amplitude through vc*tanh(x/vc) at 10 MHz, so the gain
* compresses as a tanh stage does. cascode_min falls with amp so the chosen run shows.

.param amp=5m
.param vc=83.5m

Brf nrf 0 V=amp*sin(2*pi*1.8g*time)
Bif nif 0 V=3.1623*vc*tanh(amp*sin(2*pi*10meg*time)/vc)
Bcas ncas 0 V=100u-amp*1m
Rrf nrf 0 1k
Rif nif 0 1k
Rcas ncas 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 110n 5n 2p
let ifd = v(nif)
let rfd = v(nrf)
wrdata if.dat ifd rfd
meas tran cascode_min min v(ncas)
let cascode_min = cascode_min + 50u
print cascode_min
echo "win_start = 10e-9"
echo "win_stop = 110e-9"
.endc

.end
