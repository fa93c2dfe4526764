* ==============================================================================
* twoport.inc  mu, band gain and 26.5 GHz figures of an sp sweep
* ==============================================================================

* Reads s_1_1, s_1_2, s_2_1, s_2_2 and frequency of the current plot. The sweep
* must hold 26.5 GHz and both band edges as points.

.control

let tp_ghz  = real(frequency)/1e9
let tp_gain = db(s_2_1)
let tp_refl = db(s_1_1)

* ---- Edwards-Sinsky mu ----
let tp_delta = s_1_1*s_2_2 - s_1_2*s_2_1
let tp_br    = real(tp_delta)*real(s_1_1) + imag(tp_delta)*imag(s_1_1)
let tp_bi    = imag(tp_delta)*real(s_1_1) - real(tp_delta)*imag(s_1_1)
let tp_mu    = (1 - mag(s_1_1)^2)/(sqrt((real(s_2_2) - tp_br)^2 + (imag(s_2_2) - tp_bi)^2) + mag(s_1_2*s_2_1))
let mu_min     = vecmin(tp_mu)
let mu_min_ghz = vecmin(tp_ghz + (tp_mu gt mu_min)*1e9)

* ---- band, 24.25 to 29.5 GHz ----
let tp_band  = (tp_ghz gt 24.25 - 1e-6)*(tp_ghz lt 29.5 + 1e-6)
let tp_edges = (abs(tp_ghz - 24.25) lt 1e-6) + (abs(tp_ghz - 29.5) lt 1e-6)
let tp_mid   = abs(tp_ghz - 26.5) lt 1e-6
let tp_count = mean(tp_edges + 2*tp_mid)*length(tp_mid)

if tp_count = 4
  let gain_db          = vecmax(tp_mid*tp_gain - (1 - tp_mid)*1e9)
  let s11_db           = vecmax(tp_mid*tp_refl - (1 - tp_mid)*1e9)
  let gain_band_min_db = vecmin(tp_band*tp_gain + (1 - tp_band)*1e9)
  let gain_out_max_db  = vecmax((1 - tp_band)*tp_gain - tp_band*1e9)
  print gain_db s11_db gain_band_min_db gain_out_max_db
else
  echo "twoport: the sweep lacks 26.5 GHz or a band edge, no gain figures"
end
print mu_min mu_min_ghz

.endc
