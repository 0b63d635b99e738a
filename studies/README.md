# Studies

One-off ngspice decks behind figures in the design notes. They are not benches of the sign-off run. Each is run from this folder after `make`, with the kit's `.spiceinit` copied beside it:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b DECK.sp
```

| Deck | Figures | Notes |
|---|---|---|
| `input_pair_mismatch.sp` | gm / ID and the current change for 2 nm of length and 4 nm of width of one input instance | written for ss, -40 C, 1.08 V; the tt and ff rows were run with the `.lib`, `.temp` and `vdd` lines edited |
| `offset_ramp.sp` | offset of one mismatch sample at tt | the seed is the `.option seed` line, 1 to 16; for the shares of the latch, every other instance got `mm_ok=0` in a copy of the netlist |
| `hold_leakage.sp` | drain, source and bulk current of an off NMOS switch at ff, 125 C | |
