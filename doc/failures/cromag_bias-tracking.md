# cromag_bias: resistor-only level shifts against bias_scale

The first replicas set the tail, the drain target and vcn with rppd drops carried by unit currents. Those drops move by 20% with bias_scale while the devices' vdsat hardly moves, so at ff_hot the sensor halves and the tail cascode had no margin at bias_scale 0.8 and the buffers had none at 1.2. The shifts are now mostly taken from devices. The mirror bottom and the sensor drain are referred to replicas held at their triode edge (MVCNB, MEDGE), the tail replica is held by four cascode units at a quarter of their density, and a buffer replica at 1/8 of the width adds a shift that rises with temperature like vdsat does. The rppd drops that remain are between 50 and 140 mV.
