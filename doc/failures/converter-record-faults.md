# Converter benches: two record faults in the first preset CI run

Both were found in `.ci/run` of commit c356263 and are faults of the benches, not of the circuit.

## Unclocked changes counted in the shutdown record

The `shutdown` run at ff_hot counted six flip-flop changes without a clock edge. In that run all
six were on the PGOOD column. The probe list named the PGOOD flip-flop by its pin, `v(pgood)`, and
the deck also did `let pgood = v(pgood) / avdd`. In ngspice that `let` replaces the vector that
`v(pgood)` names, so the column held the normalised copy, which the count compared with half the
supply (0.99 V at ff_hot). The probe list now reads every flip-flop at its slave-latch node inside
the kit cell, which equals Q and carries no pin name that a deck can reuse.

A `signoff sim` rerun of the ff_hot record with those probes still counted six, now on the count
and state flip-flops at 2.2501 us, where BIAS ends. Each of them changed in the same time step as
the gated clock edge that clocked it, and the linear interpolation inside that step put their
crossings 0.11 ns ahead of the edge's. The count now takes a change up to 0.5 ns before a gated
clock edge as that edge's, and reads 0 on the same record.

## A 1 mA mismatch sample that trips late

At ff_hot and 1 mA, mismatch sample 1 gave no figures: its record held one pulse, three being
needed for two periods. The 1 mA runs start at 1.2 V, where the nominal comparator trips, and the
record allows for three periods of about 30 us. With that sample's offset the first trip comes
much later, because 1 mA discharges the 1 uF output by only 1 mV a microsecond. Not mended yet:
the record must start at the trip level of each sample, or be long enough for the offset that the
mismatch run allows. The row stays open in `signoff/pending`.
