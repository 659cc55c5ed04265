* ----------------------------------------------------------------------------
* unit_replica.spice    Unit source and sink copies that read Ia and Ib
* ----------------------------------------------------------------------------
* Each unit current is the mean of a cascoded source and sink copy, both
* held at mid-supply like the integrator inputs.

.subckt unit_replica VDD VSS IA_P IA_N IB_P IB_N VCP VCN
bmid mid VSS v={vdd/2}

* Ia
xsa  sa  IA_P VDD VDD sg13_lv_pmos w=4u l=45u ng=1 m=1
xca  ca  VCP  sa  VDD sg13_lv_pmos w=4u l=2u  ng=1 m=1
xka  ka  IA_N VSS VSS sg13_lv_nmos w=2u l=90u ng=1 m=1
xda  da  VCN  ka  VSS sg13_lv_nmos w=2u l=2u  ng=1 m=1
vsrc_ia ca mid 0
vsnk_ia mid da 0

* Ib
xsb  sb  IB_P VDD VDD sg13_lv_pmos w=4u l=45u ng=1 m=1
xcb  cb  VCP  sb  VDD sg13_lv_pmos w=4u l=2u  ng=1 m=1
xkb  kb  IB_N VSS VSS sg13_lv_nmos w=2u l=90u ng=1 m=1
xdb  db  VCN  kb  VSS sg13_lv_nmos w=2u l=2u  ng=1 m=1
vsrc_ib cb mid 0
vsnk_ib mid db 0
.ends unit_replica
