* dac: decision register and VREF-sourced drive plates
.subckt dac DEC MCLK MCLK_N DRV DRV_N D1P D1N D2P D2N BS VDD VSS VREF

* decision buffer
* Keeps the register's input switch from sharing charge with the comparator's latch.
XM1 dec_n DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2 dec_n DEC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* master, transparent while MCLK is high, from the late P2 edge to the CLK rise
* It closes with CLK, a gap before P1 rises and the comparator resolves, so it holds the
* decision of the previous P1. It must hold until DRV falls, because the slave is open until then.
XM3 m MCLK dec_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4 m MCLK_N dec_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM5 m_n m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6 m_n m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7 m_b m_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM8 m_b m_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM9 m MCLK_N m_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 m MCLK m_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* slave, transparent while DRV is high
XM11 s DRV m_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 s DRV_N m_n VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM13 vreg s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM14 vreg s VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM15 BS vreg VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; BS pin, also the decision level of the plate toggle
XM16 BS vreg VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM17 s DRV_N BS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18 s DRV BS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* plate toggle, mx = DRV ? vreg : BS
* The plates take their reset level on the rising edge of DRV and their decision level on its
* falling edge. Both inputs are driven nodes, so the toggle cannot upset the slave.
XM19 mx DRV vreg VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM20 mx DRV_N vreg VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM21 mx DRV_N BS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM22 mx DRV BS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM23 mx_n mx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM24 mx_n mx VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* plate drivers, VSS to VREF
* Weak on purpose: a plate edge of about 10 ns lets the OTA follow the charge, so the summing
* nodes and the summing-side plates dip less than 0.2 V.
XM25 D1P mx VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM26 D1P mx VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM27 D2P mx VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM28 D2P mx VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM29 D1N mx_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM30 D1N mx_n VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM31 D2N mx_n VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM32 D2N mx_n VREF VREF sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* estimated wire loads
XW1 dec_n VSS cparasitic c=2f
XW2 m VSS cparasitic c=2f
XW3 m_n VSS cparasitic c=2f
XW4 m_b VSS cparasitic c=2f
XW5 s VSS cparasitic c=2f
XW6 vreg VSS cparasitic c=3f
XW7 mx VSS cparasitic c=4f ; two drivers on each of the DAC plates' two sides
XW8 mx_n VSS cparasitic c=4f

* edge-rate capacitors, 20 fF as in clkgen
* The slave side (s, vreg, mx) has none, since BS must follow DRV within 8 ns of P1.
XE1 dec_n VSS cap_cmim w=3.7u l=3.7u
XE2 m VSS cap_cmim w=3.7u l=3.7u
XE3 m_n VSS cap_cmim w=3.7u l=3.7u
XE4 m_b VSS cap_cmim w=3.7u l=3.7u
.ends dac
