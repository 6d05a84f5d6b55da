* magfet: split-drain MagFET bench model
* Two sg13_lv NMOS halves share gate and source. The field input fin takes a
* current Iin (returned to vss inside); the model adds Iin/2 to Id1 and takes
* Iin/2 from Id2, so Id1 - Id2 moves by exactly Iin. The parameter offset is a
* geometric offset of the same kind: Id1 - Id2 moves by exactly its value.

.subckt magfet d1 d2 gate src fin vss offset=0
* halves, W/L 8 together: 10 uA each at Vgs near 0.28 V, gm/Id near 14 at tt
xhalf1 d1 gate src vss sg13_lv_nmos w=16u l=4u ng=1 m=1
xhalf2 d2 gate src vss sg13_lv_nmos w=16u l=4u ng=1 m=1

* field-driven share
vfield fin vss 0
ffield1 d1 src vfield 0.5
ffield2 d2 src vfield -0.5

* geometric offset, half of it from d1 to d2
ioffset d1 d2 {offset/2}
.ends magfet
