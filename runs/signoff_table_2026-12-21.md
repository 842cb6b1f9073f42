| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre of the -10 dB band at the code that the model's trim search picks, transistors with the extracted delay line | at least 6.72, at most 7.28 | 5.8337 | GHz | slow_hot | 5.8337 | 7.3511 | missed on the schematic |
| peak-to-peak voltage across the 50 ohm antenna behind the pad and bond-wire model, transistors | at least 0.8 | 0.3662 | V | slow_cold | 0.3662 | 0.7518 | missed on the schematic |
| stretch goal for the differential output at the typical corner | at least 1.2 | 0.5826 | V | typical | 0.5826 | 0.5826 | missed on the schematic (stretch) |
| width of the -10 dB band of the output pulse, transistors | at least 3.5 | 4.768 | GHz | fast_hot | 4.768 | 6.191 | met on the schematic |
| f0 of the real-number model against the transistors at the same code and corner | at least -3, at most 3 |  | % |  |  |  | not measured |
| current from every supply and rail between pulses, taken from a transient | at most 20 | 14.644 | uA | fast_hot | 14.644 | 14.644 | met on the schematic |
| energy from every supply and rail for one pulse at 200 MHz repetition | at most 40 | 34.468 | pJ | typical | 34.468 | 34.468 | met on the schematic |
| (tau6 - tau1) / mean tau of the extracted line before trim, mean +/- 3 sigma over fixed-seed samples | at least -6, at most 6 | 20.326 | % | typical, 3sigma of 30 samples | -17.762 | 20.326 | missed on the schematic |
| lobes of alternating sign above 10 % of the peak at the load, code 16 | at least 6, at most 6 | 6 |  | typical | 6 | 6 | met on the schematic |
| lobes of alternating sign above 10 % of the peak at the load, code 16 | at least 6, at most 6 | 6 |  | typical | 6 | 6 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| output bits unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed control logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed control logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-routing violations of the control logic | at most 0 |  |  |  |  |  | not measured |
