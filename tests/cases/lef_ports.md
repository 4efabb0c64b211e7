# A block with typed pins

## Ports

| port | direction | use | meaning |
| --- | --- | --- | --- |
| vdd | inout | power | supply |
| vss | inout | ground | ground |
| ibias | input | signal | tuning current |
| inp, inn | input | signal | differential input |
| outp, outn | output | signal | bandpass output |

## Circuit

| port | direction | use |
| --- | --- | --- |
| stray | input | signal |
