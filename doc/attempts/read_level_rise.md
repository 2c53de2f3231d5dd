# read_level_rise

The row asks that the far-end read wordline of row 0 stand at most 30 mV above the idle read level at
the strobe, with all 256 bits at 1, at every corner (the plan's budget names ff_hot). It is measured in
the whole macro on the schematic by the `read_energy` bench (`rwl_rise_mv`). Row read_level_data
(the same strobe, 16 ones against 16 zeros) shares the cause and the attempts; its figures are given
beside.

| attempt | change | rise at ff_hot | ones less zeros at ff_hot | run |
|---|---|---|---|---|
| 1 | open-loop read_level: follower pair at a few uA, 6 pF of MIM | 176.1 mV | 161.5 mV | read_energy at ff_hot, this netlist swapped into the macro (trial run) |
| 2 | regulated sink: low-Vt PMOS error amplifier on the sensed rail, 6 um NMOS sink, 200 Ohm in series with eleven of the twelve plates | 68.2 mV | 72.8 mV | `signoff sim signoff/kiskadee.toml read_energy --corner ff_hot` |
| 3 | as 2, with the driver's two low-Vt pull-downs 16 um each instead of 8 | 53.0 mV | 56.2 mV | read_energy at ff_hot, trial netlist |
| 4 | as 3, with a 12 um sink | 42.9 mV | 45.3 mV | read_energy at ff_hot, trial netlist |

Attempt 2 is the design now. Attempt 4 was not kept: the loop bench gave it 44 degrees of phase margin
at sf_cold with 100 uA of load (row read_level_phase_margin asks 45), and the read of ones at ff_hot
cost 7.81 pJ against 7.46 pJ. With attempt 2 the other corners give a rise of 39.4 mV at tt, 21.1 mV at
ss_cold, 23.2 mV at sf_cold and 90.6 mV at fs_hot (read_level_data: 28.2, 18.3, 23.1 and 80.8 mV).

What is left is a steady current, not the bitlines' charge. With every other row at 1, a falling read
bitline turns on the unselected cells of its column in reverse: their read devices have the gate at V1,
near VDD, and the source on an idle read wordline at VDD, so once RBL falls below about V1 - Vtn they
feed it. At ff_hot RBL(1) stops near 1.19 V about 2 ns after RE rises, and from then until RE falls
each column carries a steady current through the selected cell into the row. In attempt 2 the rise at
the strobe splits into 34 mV on the rail (the loop's gain at that load), 25 mV across the driver's
pull-down and 9 mV along the wordline (trial run with the rail, the driver output and the far end
printed). The block bench `blk_read_level`, whose columns hold only the two rows it reads, shows 6 mV
of data dependence at ff_hot with the same netlist, which is what the regulated sink fixed.

The next attempt would raise the loop's gain at large loads (a larger sink with more tail current, to
keep the phase margin) together with the wider pull-down of attempt 3. The steady current itself is set
by the cell and by the idle wordline sitting at VDD, which the plan fixes.

Attempt 5, on the extracted columns (`signoff sim signoff/kiskadee.toml read_energy` on c4823f2, its
five corners): the read level's amplifier tail cut to 15.6 uA with a longer input pair and series
resistors (`doc/attempts/read_level_bias.md`) and the selected wordline released from SAE
(`rwl_release`). The rise is 30.9 mV at tt, 24.6 mV at ss_cold, 53.0 mV at ff_hot, 12.2 mV at sf_cold and
69.9 mV at fs_hot, against 36.5, 70.4 and 85.6 mV at tt, ff_hot and fs_hot for attempt 2. The release comes
after the strobe, so it does not move the wordline where the row reads it. Taken on the second of two
reads of ones, as the energy is, the rise was 35.5 mV at tt and 30.9 mV at ss_cold (CI 90ddc04): the first
read has not quite let the rail settle 10 ns later, so the row reads the first read, from the rail at rest.

Not an attempt on this row: the read level's mirror degeneration, wider pair and 0.8 pF on VB, which
halve its mismatch (Design notes, "Stored 1s read as 0 on a mismatch sample at the cold corners"), move
the rise to 34.9 mV at tt, 26.4 mV at ss_cold, 51.9 mV at ff_hot, 14.3 mV at sf_cold and 68.5 mV at
fs_hot (CI 89603af, extracted columns). The VB decoupling, which keeps the phase margin at 45 degrees or
more, slows the level's answer to the read's first current step; `doc/attempts/read_ones.md` holds the
trials of smaller decoupling, which gave 25.3 to 32.1 mV at tt but less phase margin.
