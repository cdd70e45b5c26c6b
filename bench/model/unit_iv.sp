* ---------------------------------------------------------------------------
* unit_iv.sp   Drain current of one pair unit over its terminal voltages
* ---------------------------------------------------------------------------
* One unit as drawn in the pair, bulk at 0 V. The source is swept as well,
* because both sides share Rs and the source node moves with their sum.

Vg      gate    0       0.8
Vd      drain   0       1.2
Vs      source  0       0
XM      drain gate source 0  sg13_hv_nmos w=24u l=0.45u ng=3     ; one pair unit

.control
set appendwrite
set wr_singlescale
foreach drain_level 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1
  alter vd dc = $drain_level
  dc vg 0 2.2 0.01 vs 0 0.6 0.02
  wrdata unit_iv.txt -i(vd)
end
.endc
