# Readings above 125 C

A shutdown threshold is usually set above the specified range, at 140 to 150 C, where mu
reaches about 0.59. `make hot` runs the whole sensor in transistors at 27, 125, 140 and 150 C
in one ngspice session per corner (benches/hot.py, benches/hot/wavetherm_hot.toml) with the
trim bench's deck, and reads one settled period from 45 us at each temperature. The runs at
27 and 125 C stand in for the integrator's trim readings, and the bench gives three readings
at 140 and 150 C:

- untrimmed, T = A*mu + B with A and B from benches/readout.txt,
- after the specification's offset trim at 27 C,
- after the two-point trim in the ratio domain, with x_gain and x_offset set from the 27 and
  125 C readings, each rounded to its 2^-16 LSB, and the reading offset at zero.

It also checks each period against the counter's window of 6.5 to 22 us and each phase
against its 15 us time-out.

Run every corner, two at a time, with:

    make -j2 hot

Each corner took 4.5 to 5.2 minutes of CPU and leaves its run folder in build/hot/CORNER. To
run one corner:

    signoff sim benches/hot/wavetherm_hot.toml hot --corner ss_cold --samples 0 --out build/hot/ss_cold

## Results

The figures below were made on this machine by the command above at tt, ss_cold and ff_hot
with the benches of commit df8d13e. The drawn core was simulated from its extraction
(`make layout extracted`), and the other blocks were simulated as schematic with estimated
wire loads. No mismatch was drawn. Each corner keeps its supply, process and kit corners, and
the bench sets the temperature.

| Corner | mu at 27 / 125 C | Period at 27 / 125 C | Offset trim | x_gain | x_offset |
|---|---|---|---|---|---|
| tt | 0.417038 / 0.551167 | 12.61 / 12.41 us | -0.02 C | -63 LSB | +77 LSB |
| ss_cold | 0.415027 / 0.547663 | 15.14 / 14.82 us | -1.49 C | -64 LSB | -682 LSB |
| ff_hot | 0.418288 / 0.553348 | 10.30 / 10.16 us | +0.89 C | -61 LSB | +543 LSB |

| Corner | Temperature | mu | Period | High (VBE) / low (PTAT) phase | Untrimmed | Offset trim | Two-point | Counter's bounds |
|---|---|---|---|---|---|---|---|---|
| tt | 140 C | 0.572007 | 12.54 us | 7.18 / 5.37 us | 140.33 C | 140.35 C | 140.22 C | inside |
| tt | 150 C | 0.586163 | 12.66 us | 7.42 / 5.24 us | 150.68 C | 150.71 C | 150.56 C | inside |
| ss_cold | 140 C | 0.568251 | 14.97 us | 8.51 / 6.46 us | 137.58 C | 139.08 C | 140.23 C | inside |
| ss_cold | 150 C | 0.582252 | 15.09 us | 8.79 / 6.30 us | 147.82 C | 149.32 C | 150.59 C | inside |
| ff_hot | 140 C | 0.574365 | 10.29 us | 5.91 / 4.38 us | 142.05 C | 141.16 C | 140.23 C | inside |
| ff_hot | 150 C | 0.588642 | 10.39 us | 6.12 / 4.27 us | 152.50 C | 151.60 C | 150.57 C | inside |

The supply current at 150 C is 88.3, 79.8 and 99.3 uA at tt, ss_cold and ff_hot.

## Setting a shutdown threshold

The oscillator runs normally up to 150 C. Its period is a little longer at 150 C than at
125 C, the longest being 15.09 us at ss_cold, and its longer phase is at most 8.79 us, so
every period lies well inside the counter's bounds and the counter publishes readings over
the whole range from 125 to 150 C. You can therefore set warn and shut thresholds anywhere
up to 150 C.

After the two-point trim the reading is 0.22 to 0.23 C high at 140 C and 0.56 to 0.59 C high
at 150 C, the same within 0.04 C at all three corners. What is left is the bow of mu against
the readout line, whose A and B are fitted from -40 to 125 C, and not the process. A shut
threshold set at 150 C therefore trips about 0.6 C early, which is on the safe side.

After the offset trim alone the error grows with the distance from 27 C, as it does below
125 C. At 140 C it ranges from -0.92 C (ss_cold) to +1.16 C (ff_hot), and at 150 C from
-0.68 C to +1.60 C. With that trim a threshold can trip up to 0.9 C late, so set shut at
least 1 C below the temperature at which the chip must be shut down.

These runs carry no mismatch, and no run was made at the crossed corners, at the ends of the
threshold range or above 150 C, so this page gives no figure for those cases.
