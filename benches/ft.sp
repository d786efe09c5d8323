ft: transit frequency against current per fin, one fin with junction areas at a 0.3 V drain
* SUPPLY
Vdd vdd 0 {vdd}

* DEVICES
* One fin of each latch flavour, drain at 0.3 V, the bias cell's mirror drain and near the
* drains of the latch's data and regeneration pairs. The gate carries 1 V of AC, so the ratio
* of gm to the gate's AC current at 1 GHz, where that current is still capacitive, is fT in GHz.
Vdl dl 0 0.3
Vgl gl 0 dc 0.3 ac 1
Nlvt dl gl 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Vdr dr 0 0.3
Vgr gr 0 dc 0.3 ac 1
Nrvt dr gr 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

.control
* GATE SWEEP AT BOTH TEMPERATURE ENDS
* Each point prints a line "curve CELSIUS GATE LVT_UA LVT_GHZ RVT_UA RVT_GHZ" for the plot.
foreach celsius -40 125
  option temp=$celsius
  set tag = hot
  if $celsius lt 0
    set tag = cold
  end
  set lvt_best = 0
  set lvt_density = 0
  set rvt_best = 0
  set rvt_density = 0
  foreach gate 0.200 0.205 0.210 0.215 0.220 0.225 0.230 0.235 0.240 0.245 0.250 0.255 0.260 0.265 0.270 0.275 0.280 0.285 0.290 0.295 0.300 0.305 0.310 0.315 0.320 0.325 0.330 0.335 0.340 0.345 0.350 0.355 0.360 0.365 0.370 0.375 0.380 0.385 0.390 0.395 0.400 0.405 0.410 0.415 0.420 0.425 0.430 0.435 0.440 0.445 0.450 0.455 0.460 0.465 0.470 0.475 0.480 0.485 0.490 0.495 0.500 0.505 0.510 0.515 0.520 0.525 0.530 0.535 0.540 0.545 0.550 0.555 0.560 0.565 0.570 0.575 0.580 0.585 0.590 0.595 0.600 0.605 0.610 0.615 0.620 0.625 0.630 0.635 0.640 0.645 0.650 0.655 0.660 0.665 0.670 0.675 0.680 0.685 0.690 0.695 0.700
    alter vgl dc = $gate
    alter vgr dc = $gate
    op
    let lvt_ua = -i(vdl)*1e6
    let rvt_ua = -i(vdr)*1e6
    set lvt_ua = "$&lvt_ua"
    set rvt_ua = "$&rvt_ua"
    ac lin 1 1e9 1e9
    let lvt_ghz = real(-i(vdl))/imag(-i(vgl))
    let rvt_ghz = real(-i(vdr))/imag(-i(vgr))
    echo "curve $celsius $gate $lvt_ua $&lvt_ghz $rvt_ua $&rvt_ghz"
    if lvt_ghz gt $lvt_best
      set lvt_best = "$&lvt_ghz"
      set lvt_density = "$lvt_ua"
    end
    if rvt_ghz gt $rvt_best
      set rvt_best = "$&rvt_ghz"
      set rvt_density = "$rvt_ua"
    end
    destroy all
  end
  echo "lvt_peak_ghz_$tag = $lvt_best"
  echo "lvt_peak_ua_per_fin_$tag = $lvt_density"
  echo "rvt_peak_ghz_$tag = $rvt_best"
  echo "rvt_peak_ua_per_fin_$tag = $rvt_density"
end
.endc
.end
