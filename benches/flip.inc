* input current found by successive approximation from the comparator's decisions
* Decision k is taken at the rising clock edge flip_start + 5 us + k 10 us and
* moves the input by flip_first/2^k, down where cmp is high and up where it is
* low, in a 0.5 us window after the next falling edge. After the decision
* that moves 1 nA (the sixth from 32 nA, the fifth from 16 nA) v(flip_state)
* in V is the flip current in uA, to within 1 nA, for flips within
* 2 flip_first of zero. The deck sets flip_start, and ends its run after
* that decision when it starts below 32 nA.
.param flip_first=32n

* step sizes, relative to flip_first, one window a decision
vflip_rate flip_rate 0 pwl(0 0
+ {flip_start+10.2u} 0 {flip_start+10.21u} 1 {flip_start+10.7u} 1 {flip_start+10.71u} 0
+ {flip_start+20.2u} 0 {flip_start+20.21u} 0.5 {flip_start+20.7u} 0.5 {flip_start+20.71u} 0
+ {flip_start+30.2u} 0 {flip_start+30.21u} 0.25 {flip_start+30.7u} 0.25 {flip_start+30.71u} 0
+ {flip_start+40.2u} 0 {flip_start+40.21u} 0.125 {flip_start+40.7u} 0.125 {flip_start+40.71u} 0
+ {flip_start+50.2u} 0 {flip_start+50.21u} 0.0625 {flip_start+50.7u} 0.0625 {flip_start+50.71u} 0
+ {flip_start+60.2u} 0 {flip_start+60.21u} 0.03125 {flip_start+60.7u} 0.03125 {flip_start+60.71u} 0)

* the found current as a charge on 1 nF, 1 V for 1 uA
cflip flip_state 0 1n
rflip flip_state 0 1e15
bflip 0 flip_state i={1n*flip_first*1e6/0.5u} * v(flip_rate) * tanh(50*(0.5 - v(cmp)/{vdd}))

* into the sensor's field input
gflip 0 fin flip_state 0 1u
