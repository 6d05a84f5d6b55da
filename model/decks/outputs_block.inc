* output-node block: loads, common-mode loop and the comparator

vdd vdd 0 {vdd}

* Biases at the core block's operating point. The bench gives them and the
* shares as parameters.
vvcn vcn 0 {vcn}
vvbsf vbsf 0 {vbsf}
vvbea vbea 0 {vbea}

* the comparator's preamplifier tail from one core mirror unit
iref vdd vbn 0.625u
xref vbn vbn 0 0 sg13_lv_nmos w=7u l=7u ng=1 m=1

* common-mode reference through its source resistance, as in the channel
vvcm vcm_source 0 0.75
rvcm vcm_source vcm 10k

xload vdd 0 vcn outp outn vcmfb cromag_load
xcmfb vdd 0 outp outn vcm vbsf vbea vcmfb cromag_cmfb
xcomp vdd 0 clk outp outn cmp vbn vbea cromag_comp
xcoutp outp 0 cap_cmim w=25.8u l=25.8u m=1
xcoutn outn 0 cap_cmim w=25.8u l=25.8u m=1

* clock held low through its source resistance
vclk clk_source 0 0
rclk clk_source clk 1k

* The buffers as the DC currents that the core block gave them. MBUF1 draws
* its share from outn, MBUF2 from outp.
ibuffer1 outn 0 {share_n}
ibuffer2 outp 0 {share_p}

* differential test current: 1 A into outp and out of outn
idiff outn outp dc 0 ac 1
