# cromag_comp: decisions that followed the previous one

In the first cut the StrongARM outputs drove the NAND SR latch directly, and a 1 mV input of alternating sign gave the same decision every cycle (3 mV inputs too). Each NAND's series NMOS loads its StrongARM output more heavily when the latch's other output is high, so the side that lost the last decision carried the lighter load and fell first again. We put two inverters between each StrongARM output and the latch, so that both outputs see the same load whatever the latch holds. With mismatch, both outputs then sometimes dipped below the buffer threshold before the latch regenerated, which set both latch inputs and left the latch metastable. A weaker tail (0.5u/4u), a 2u/1u PMOS latch pair and first buffer inverters with a low threshold (strong NMOS, weak PMOS) fixed that, and 0.1 mV of alternating input now resolves at tt.
