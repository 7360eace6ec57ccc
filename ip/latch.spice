* strongarm latch with set-reset output, evaluates while ph2e is low
.subckt latch inp inn ph2e en cmp vdd vss

* strobe enable, passed only while ph2e is high
* en comes from a register clocked on clk, and both clk edges come while ph2e is low, so an enable
* taken straight into the strobe gate would fire the latch on the clk edge
* dlhq_1, the smallest kit latch, for its one inverter load
xlen enl en ph2e vdd vss sg13g2_dlhq_1

* strobe, held low (reset) while the latched enable is low
xien enb enl vdd vss sg13g2_inv_1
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

* output buffers, so o1 and o2 each see one inverter input whatever the set-reset state
* inv_1, the smallest kit gate load on the regenerating nodes
xb1a o1b o1 vdd vss sg13g2_inv_1
xb2a o2b o2 vdd vss sg13g2_inv_1
* inv_1, one nand input is all it drives
xb1b s1 o1b vdd vss sg13g2_inv_1
xb2b s2 o2b vdd vss sg13g2_inv_1

* set-reset latch, s1 falls when inp is above inn
xsr1 q s1 qb vdd vss sg13g2_nand2_1
xsr2 qb s2 q vdd vss sg13g2_nand2_1
xbo cmp q vdd vss sg13g2_buf_1

* est. wire, 4 ff on each inner node: the routing between the cross-coupled pairs, the output
* buffers and the set-reset gates
* o1 and o2 carry 6 ff, because with 4 ff the regeneration stopped the transient at slow and at tt.
* The layout must hold at least this much on both, matched, with a MOS capacitor if the routing falls short
cwo1 o1 vss 6f
cwo2 o2 vss 6f
cwx1 x1 vss 4f
cwx2 x2 vss 4f
cwt t vss 4f
cwb1 o1b vss 4f
cwb2 o2b vss 4f
cws1 s1 vss 4f
cws2 s2 vss 4f
cwq q vss 4f
cwqb qb vss 4f
* est. wire, enable latch to its inverter
cwen enl vss 1f
.ends latch
