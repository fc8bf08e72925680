# Test cases

The folders below hold inputs that the project generated for its known-answer tests. They are committed together with their generators, which are run once by hand.

| folder | generator | contents |
|---|---|---|
| pad_forward, pad_reverse | make_pad_cases.py (ngspice) | port voltages of a five-port resistive test network, one file per throw state and driven port, in the sparams bench's wrdata layout |
| clipped_tone | make_tone_cases.py | a clean 1.9 GHz tone and a hard-clipped one, on uneven time steps, in the compression bench's wrdata layout |
| model | written by hand | ngspice logs of the model's decks: one whole, one with a failed measure, one with a garbled number, one with nan |
