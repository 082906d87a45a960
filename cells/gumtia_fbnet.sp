* ==============================================================================
* gumtia_fbnet.sp  Cross-coupled R_F parallel C_F feedback network
* ==============================================================================
.subckt gumtia_fbnet inp inn fbp fbn vss

* 654 ohm, Zt = 2 R_F (A_out/A_fb) T0/(1+T0) is 64.2 dBohm at tt
xrp     inp   fbn   vss   sky130_fd_pr__res_high_po w=2 l=2.8
xrn     inn   fbp   vss   sky130_fd_pr__res_high_po w=2 l=2.8
* 0.29 pF, phantom zero 1/(2 pi R_F C_F) at 0.84 GHz, bottom plate on the fb side
xcp     inp   fbn   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn     inn   fbp   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends gumtia_fbnet
