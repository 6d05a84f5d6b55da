# cromag_bias: vcn below the range the load sinks need

With wide cascode units (w=10u l=2u) the tail sink was happiest with vcn near 0.35 V at tt and 0.29 V at ff_hot. That is below the 0.45 to 0.65 V that the load's cascoded sinks are sized for. We changed every NMOS cascode unit in the core and the bias cell to w=1u l=0.5u, whose narrow-channel threshold adds about 0.12 V of gate-source voltage for only 7 mV more vdsat. vcn now sits at 0.47 V at tt, 0.53 V at ss_cold and 0.41 V at ff_hot.
