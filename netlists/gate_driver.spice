* gate_driver, written by crosstrip.cells.gate_driver (make layout)
.subckt gate_driver VDD VSS IN GP GN
MPGP1 GP1 HS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
MNGP1 GP1 HS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPGP2 GP2 GP1 VDD VDD sg13_lv_pmos w=7.72u l=0.13u ng=1
MNGP2 GP2 GP1 VSS VSS sg13_lv_nmos w=3.86u l=0.13u ng=1
MPGP3 GP3 GP2 VDD VDD sg13_lv_pmos w=29.82u l=0.13u ng=3
MNGP3 GP3 GP2 VSS VSS sg13_lv_nmos w=14.9u l=0.13u ng=2
MPGP4 GP4 GP3 VDD VDD sg13_lv_pmos w=115.08u l=0.13u ng=12
MNGP4 GP4 GP3 VSS VSS sg13_lv_nmos w=57.54u l=0.13u ng=6
MPGP5 GP GP4 VDD VDD sg13_lv_pmos w=444.15u l=0.13u ng=45
MNGP5 GP GP4 VSS VSS sg13_lv_nmos w=222.18u l=0.13u ng=23
MPIN INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
MNIN INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPNORP1 NORP_P1 INB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
MPNORP2 HS LD NORP_P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
MNNORP1 HS INB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MNNORP2 HS LD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPNORN1 NORN_P1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
MPNORN2 LS HD NORN_P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
MNNORN1 LS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MNNORN2 LS HD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MPDGP1 DGP1 GP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNDGP1 DGP1 GP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MCDGP1 VSS DGP1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
MPDGP2 DGP2 DGP1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNDGP2 DGP2 DGP1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MCDGP2 VSS DGP2 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
MPDGP3 HD DGP2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNDGP3 HD DGP2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MCDGP3 VSS HD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
MPDGN1 DGN1 GN VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNDGN1 DGN1 GN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MCDGN1 VSS DGN1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
MPDGN2 LD DGN1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNDGN2 LD DGN1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MCDGN2 VSS LD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
MPGN1 GN1 LS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
MNGN1 GN1 LS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPGN2 GN2 GN1 VDD VDD sg13_lv_pmos w=10.82u l=0.13u ng=2
MNGN2 GN2 GN1 VSS VSS sg13_lv_nmos w=5.41u l=0.13u ng=1
MPGN3 GN3 GN2 VDD VDD sg13_lv_pmos w=58.56u l=0.13u ng=6
MNGN3 GN3 GN2 VSS VSS sg13_lv_nmos w=29.28u l=0.13u ng=3
MPGN4 GN GN3 VDD VDD sg13_lv_pmos w=316.8u l=0.13u ng=32
MNGN4 GN GN3 VSS VSS sg13_lv_nmos w=158.4u l=0.13u ng=16
.ends gate_driver
