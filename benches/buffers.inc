* Replicas of the two buffers on copies of their terminal voltages, for the
* saturation margins. An extracted core keeps net names but not device names.
edrain_buffer1 buffer1_drain 0 outn 0 1
egate_buffer1 buffer1_gate 0 xdut.xcore.g1 0 1
esource_buffer1 buffer1_source 0 d1 0 1
xbuffer1_replica buffer1_drain buffer1_gate buffer1_source 0 sg13_lv_nmos w=40u l=2u ng=1 m=1
edrain_buffer2 buffer2_drain 0 outp 0 1
egate_buffer2 buffer2_gate 0 xdut.xcore.g2 0 1
esource_buffer2 buffer2_source 0 d2 0 1
xbuffer2_replica buffer2_drain buffer2_gate buffer2_source 0 sg13_lv_nmos w=40u l=2u ng=1 m=1
