# dll bench: truncation tolerance moved tap16 by 100 ps

With ngspice's default truncation tolerance (trtol = 7) and 80 ps at most a step, the lock run of the dll bench at ff_cold (schematic) locked after 14 cycles and then showed tap16 jumping by up to 150 ps from one cycle to the next while control moved by under 2 mV, which is worth about 30 ps of line delay. The bench failed the 100 ps lock tolerance at the end of the run.

The same run with 40 ps at most a step settled within 85 ps and moved smoothly, so the jumps came from the integration and not from the circuit. The bench now runs with trtol = 1 and keeps 80 ps as the largest step. A lock run at tt with that setting (schematic) repeats its edge spacings from one period to the next within 10 ps. The price is about 1.5 times the CPU time of the default setting (360 s against 240 s for the lock run at tt).
