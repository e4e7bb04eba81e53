* exc: sensor excitation drivers, VSS to VREF, break-before-make
.subckt exc EXL EXCP EXCN VDD VSS VREF

* EXCP gates
* Each output device waits until the gate of the other one has turned it off.
XM1 gp_p EXL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; nand(EXL, gn_p_n), into the big PMOS gate
XM2 gp_p gn_p_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM3 gp_p EXL gp_p_a VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM4 gp_p_a gn_p_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM5 gp_p_n gp_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6 gp_p_n gp_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7 gn_p EXL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; nor(EXL, gp_p_n)
XM8 gn_p gp_p_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM9 gn_p_a EXL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM10 gn_p gp_p_n gn_p_a VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
XM11 gn_p_n gn_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 gn_p_n gn_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* EXCP output
XM13 EXCP gp_p VREF VREF sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u ; on-resistance well below the sensor's 2 kOhm
XM14 EXCP gn_p VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u

* EXCN gates, same interlock on the inverted level
XM15 or_n EXL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; nor(EXL, gn_n)
XM16 or_n gn_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM17 or_a EXL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM18 or_n gn_n or_a VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM19 gp_n or_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM20 gp_n or_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM21 and_n EXL and_a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; nand(EXL, gp_n)
XM22 and_a gp_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM23 and_n EXL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM24 and_n gp_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM25 gn_n and_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM26 gn_n and_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* EXCN output
XM27 EXCN gp_n VREF VREF sg13_lv_pmos w=16u l=0.13u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XM28 EXCN gn_n VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
.ends exc
