| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain | at least 70 | 80.1 | dB | ss_hot cout=1u iload=50m | 80.1 | 101.3 | met on the schematic |
| phase_margin | at least 45 | 49.34 | deg | ss_hot cout=1u iload=1m | 49.34 | 80.2 | met on the schematic |
| supply rejection at 10 kHz | at least 60 | 69.2 | dB | ss_hot cout=1u iload=1m | 69.2 | 90.3 | met on the schematic |
| psrr_1m | at least 30 | 51.3 | dB | ss_hot cout=1u iload=50m | 51.3 | 62 | met on the schematic |
| undershoot | at most 50 | 32.84 | mV | ss_hot cout=1u | 21.5 | 32.84 | met on the schematic |
| vin current less load current | at most 50 | 42.07 | uA | ff_cold iload=1m | 28.11 | 42.07 | met on the schematic |
| vout | 1.164 to 1.236 | 1.2102 | V | ff_cold iload=50m | 1.1921 | 1.2102 | met on the schematic |
| line_transient | none | 18.2 | mV | ss_hot cout=1u iload=1m | 9.7 | 18.2 | measured on the schematic (stretch) |
