# Design failures

Each entry is a version that did not work, what caused it and how it was fixed.

## clkgen: phi fell before phs
The first cut drove phi through a NOR2_2, two inverters and an INV_8 so that it would trail phs (NAND2 and BUF_4) by about 30 ps. The by-hand run of the clkgen timing deck at typ put phi 3 ps ahead of phs, and 7 ps ahead at slow_cold, because the NOR's falling output and the large final inverter were faster than the NAND path. With phi first, the transmission gate would set the sampling instant, at a time that depends on the input level. We sized the phi path down (NOR2_1, INV_1, INV_4), which puts phi 18 ps behind phs at typ, 26 ps at slow_cold, 27 ps at slow_hot and 13 ps at fast_hot. A version with one more inverter pair lagged by 56 ps at slow_cold, more than the 40 ps that keeps the held value from mixing two instants.
