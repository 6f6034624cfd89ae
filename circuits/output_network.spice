* output_network: pad loads, ESD and pad capacitance

.subckt output_network vcc gnd padp padn

* 50 ohm loads
* 20 um wide for the 16 mA that one load carries at the outer levels
xrload_p vcc padp gnd rppd w=20u l=3.58u
xrload_n vcc padn gnd rppd w=20u l=3.58u

* ESD to both rails
xesd_vcc_p vcc padp gnd diodevdd_2kv
xesd_gnd_p vcc padp gnd diodevss_2kv
xesd_vcc_n vcc padn gnd diodevdd_2kv
xesd_gnd_n vcc padn gnd diodevss_2kv

* The kit's bondpad model is empty, so the pad is a cmim. 152 fF plus the
* diodes' 48 fF at vcc - 0.4 V makes 200 fF a side.
xcpad_p padp gnd cap_cmim w=10u l=10.05u
xcpad_n padn gnd cap_cmim w=10u l=10.05u

.ends output_network
