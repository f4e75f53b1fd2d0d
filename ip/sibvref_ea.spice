* sibvref error amplifier

.subckt sibvref_ea vdd vss va vs vg vt

* tail, 1.5 uA each at 1.5 times the tail-unit diode's W/L, stretched to L=8
* At ss and sf, -40 C, the tail keeps only 0.12 to 0.2 V across it (va 0.80 V). With L=4 its
* low output resistance there cost 7 dB of rejection near 100 kHz at sf.
XMT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair, wells on the common source
* 1130 um2 a device (0.34 mV sigma of Vgs each, 40 samples at tt). W/L of 45 keeps the tail's
* headroom at ss and sf, -40 C, and leaves the pair 0.2 V of Vsd at fs, 125 C (va 0.50 V).
XMA fa va tail tail sky130_fd_pr__pfet_01v8_lvt w=226 l=5 ad=65.54 as=65.54 pd=452.58 ps=452.58
XMB fb vs tail tail sky130_fd_pr__pfet_01v8_lvt w=226 l=5 ad=65.54 as=65.54 pd=452.58 ps=452.58

* folding sinks, 2 uA each, two L=20 devices in series
* The kit's models stop at L=20, and the stack acts as L=40. Its area holds the Vgs mismatch to
* 0.13 mV sigma a stack. The sinks still make most of the amplifier's noise (50 of its 59 uV
* at vref, tt).
XMFA1 fa vnb fa_s vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFA2 fa_s vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFB1 fb vnb fb_s vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFB2 fb_s vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding cascodes
* Near weak inversion at 0.5 uA their Vgs stays near threshold, so vcn holds the folding nodes
* above the sinks' saturation. Their mismatch is divided by their own gain.
XMCA xa vcn fa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB o1 vcn fb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage load to vdd, 0.5 uA a side
* The output o1 is referred to vdd, so the second stage holds vg to vdd at every frequency.
* Strong inversion (W/L of 0.1) keeps the load's gm near a seventh of the pair's, so its
* 1.3 mV sigma of Vgs adds about 0.27 mV to the offset (0.5 mV sigma in all, 30 samples at tt
* on the schematic).
XMLA xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLB o1 xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 6 uA from three sink units
* The PMOS is short to keep its gate load on o1 small. It runs near the load's current density, so
* o1 sits within 55 mV of xa and the systematic offset stays below 30 uV at every corner.
XMP2 vg o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=4 ad=1.04 as=1.04 pd=7.78 ps=7.78
XMN21 vg vnb n2_s vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN22 n2_s vnb vss vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58

* sink bias, 2 uA into a sink unit
XMBS vnb vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNS1 vnb vnb ns_s vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS2 ns_s vnb vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias, 0.5 uA
* A narrow device in strong inversion puts the folding nodes near 0.22 V at -40 C and 0.31 V at
* 125 C, between the sink stacks' saturation and the pair's drain limit at fs
XMBC vcn vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.2 as=0.2 pd=1.98 ps=1.98

* Miller capacitor and zero resistor
* 2 pF puts the loop's unity gain near 0.27 MHz (tt), well below the load's mirror pole. Twelve
* units (120 kOhm) give 57 to 72 degrees of phase margin on the extracted core.
XCC vg cz sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRZ1 cz rz1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ4 rz3 rz4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ5 rz4 rz5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ6 rz5 rz6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ7 rz6 rz7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ8 rz7 rz8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ9 rz8 rz9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ10 rz9 rz10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ11 rz10 rz11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ12 rz11 o1 vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_ea
