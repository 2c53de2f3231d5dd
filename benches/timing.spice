* Kiskadee-hold pin timing
* Every bench and the sequencer take their edges from here. Times are at the pins.

* cycle and pin edges
.param t_cycle = 10n
.param t_edge = 100p
.param r_pin = 200

* read: PRE falls, RE rises, SAE fires, RE falls, PRE rises
.param t_pre_re = 0.5n
.param t_re_sae = 4n
.param t_latch = 1.5n
.param t_re_pre = 1n

* write: D and WA set up before WE rises and hold after it falls
.param t_su = 1n
.param t_we = 5n
.param t_hold = 1n

* reference tap for normal reads
.param k_pin = 13

* load on each Q
.param c_q = 10f

* power-up: supply at its level to the first read; the read level's start-up (row read_level_start)
* and VREF's settling from power-up both fit within it
.param t_pu = 2.5u
