* dac: decision register and VREF-sourced drive plates
.subckt dac DEC MCLK MCLK_N DRV DRV_N D1P D1N D2P D2N BS VDD VSS VREF

* decision buffer
* Keeps the register's input switch from sharing charge with the comparator's SR latch.
XM1 dec_n DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2 dec_n DEC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* master, transparent while MCLK is high, from the late P2 edge to the CLK rise
* It closes with CLK, about 5 ns before P1 rises and the comparator resolves, so it holds the
* decision of the previous P1. It stays closed until DRV falls, because the slave is open until then.
* Closing it on P1 itself raced the comparator, and its weak keeper fought the input switch.
XM3 m MCLK dec_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4 m MCLK_N dec_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM5 m_n m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6 m_n m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7 m_b m_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8 m_b m_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM31 m MCLK_N m_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; loop closed through m_b while MCLK is low
XM32 m MCLK m_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* slave, transparent while DRV is high
XM9 s DRV m_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 s DRV_N m_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 vreg s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 vreg s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM13 s DRV_N BS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; loop closed through BS while DRV is low
XM14 s DRV BS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* BS pin, also the decision level of the plate mux
XM15 BS vreg VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM16 BS vreg VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* plate mux, mx = DRV ? vreg : BS
* Both inputs are driven nodes, so closing the mux onto the drivers' gates cannot upset the slave.
XM17 mx DRV vreg VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM18 mx DRV_N vreg VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM19 mx DRV_N BS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM20 mx DRV BS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM21 mx_n mx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM22 mx_n mx VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* plate drivers, VSS to VREF
* Weak on purpose: a plate edge of about 10 ns lets the OTA follow the charge, so the summing
* nodes and the summing-side plates dip less than 0.2 V. The strong first drivers took the
* summing-side plates 0.46 V below VSS at every edge.
XM23 D1P mx VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM24 D1P mx VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM25 D2P mx VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM26 D2P mx VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM27 D1N mx_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM28 D1N mx_n VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM29 D2N mx_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM30 D2N mx_n VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends dac
