# cromag_cmfb: phase margin below 55 deg with fast transistors at 1.32 V and -20 C

The cmloop bench ran only at tt, ss_cold and ff_hot, where it read 61.6, 64.6 and 60.6 deg. At ff_hot's process, supply and passives taken to -20 C it read 52.6, 53.3 and 54.1 deg at bias_scale 0.8, 1.0 and 1.2 (`signoff sim signoff/cromag.toml cmloop --corner ff_hot`, core extracted, with the row cm_phase_margin_cold added for it), with a loop gain of 93 and unity gain at 326 kHz at bias_scale 1.0, against 74 and 219 kHz at tt. The error amplifier's pair runs at 0.25 uA a side, near weak inversion, so its transconductance and that of the sinks rise with fast, cold transistors, while the second pole, the 200 kOhm loads with the 1 pF and the comparator on each output, stays where it is. With an ideal 1 pF in place of the MIM on each output the margin was about 1 deg lower again, 51.4 deg at bias_scale 0.8 (scratch copies of the bench's run decks, core extracted, not kept), because the MIM at bcs is below 1 pF.

The fix keeps the loop as it is and moves its dominant pole down: Ccomp on vcmfb went from 36u x 36u to 42u x 42u of MIM (about 2 pF to 2.6 pF), so the unity-gain frequency falls by about a fifth at every corner. In the same scratch decks, 40u, 42u and 44u gave 56.9, 59.3 and 61.6 deg at ff, 1.32 V, -20 C and bias_scale 0.8 with the ideal 1 pF, and 42u was kept as the first size with 4 deg to spare there. `signoff sim` of the cmloop, cm, startup, channel and ac benches at the sign-off corners with 42u (core extracted) then gave 60.5 to 61.5 deg on the new row and 67.7, 70.1 and 66.9 deg at tt, ss_cold and ff_hot. The start-up grew from 11.5, 12.4 and 10.9 us to 12.3, 13.5 and 11.6 us, the common-mode rejection stayed at 45.35 dB worst over the 10 samples, and the buffer margin during the search at ff_hot read -24.15 mV against -24.2 mV before.

The CI run of commit 7ee2aca gave the same cmloop figures and left every other row where it was, with two changes outside the loop itself. The supply current read 47.8 uA against 45.0 uA. The static operating point is the same to 0.1 mV, and the extra charge is drawn in one clock period (45 to 50 us) of the 20 us window, at whose clock edge the comparator of the nominal run decides with exactly zero between its inputs (scratch copies of the supply run with both sizes of Ccomp, core extracted, not kept). Which device draws it was not looked into. Drift sample 4 stopped just after a clock edge, which the note on the offset runs that stopped at a clock edge takes up.
