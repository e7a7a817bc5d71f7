# Sizing of the filter

## Devices

| corner | Ron W (ohm um) | gate energy (fJ/um) |
|---|---|---|
| tt | 760 | 4.12 |
| slow_lowrc | 1125 | 3.16 |
