* strongarm latch with set-reset output, evaluates while ph2e is low
.subckt latch inp inn ph2e en cmp vdd vss

* strobe, held low (reset) while en is low
xien enb en vdd vss sg13g2_inv_1
xstb stb ph2e enb vdd vss sg13g2_nor2_1

* tail and input pair, l 0.26u for matching at small area
xm0 t stb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm1 x1 inp t vss sg13_lv_nmos w=1u l=0.26u ng=1
xm2 x2 inn t vss sg13_lv_nmos w=1u l=0.26u ng=1

* cross-coupled pair
xm3 o1 o2 x1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 o2 o1 x2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm5 o1 o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm6 o2 o1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* reset to vdd while the strobe is low, the inner nodes too so no charge is left from the last decision
xm7 o1 stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm8 o2 stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9 x1 stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm10 x2 stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* set-reset latch, o1 falls when inp is above inn
xsr1 q o1 qb vdd vss sg13g2_nand2_1
xsr2 qb o2 q vdd vss sg13g2_nand2_1
xbo cmp q vdd vss sg13g2_buf_1

* est. wire, 4 ff on each inner node: the routing between the cross-coupled pairs and the
* set-reset gates; with 1 ff the regeneration at the slow corner stopped the transient
cwo1 o1 vss 4f
cwo2 o2 vss 4f
cwx1 x1 vss 4f
cwx2 x2 vss 4f
cwt t vss 4f
cwq q vss 4f
cwqb qb vss 4f
.ends latch
