# Khaviq 8-bit bias DAC

Khaviq is an 8-bit current-output DAC macro in SKY130 for the transmit driver of a duty-cycled sub-GHz radio. It sources code × 125 nA into the driver's diode-connected nfet_01v8 mirror input, up to 31.875 µA at code 255, which is 255/8 of a 1 µA reference. A replica of eight units in a bias loop sets the unit current from the reference, so the output tracks temperature and supply with no trim. You power it down with one pin, and a clocked sequencer wakes it in a fixed number of 4 MHz cycles and tells you with `ready` when the output has settled, after a wake-up and after every code change.

```
                 vdda
                  │
   ┌──────────────┼─────────────────────────────────────┐
   │  replica (8 units)   array (255 units, binary)     │
   │   R, Ms, Msw on       R, Ms, Msw per unit          │
   │        │ rep             │ swb[7:0]   │ iout ──────┼──► driver's mirror input (outside)
   │   Dr ──┤           switch drivers ◄── level shifters ◄─┐
   │        ▼                                           │   │
   │   OTA (5T) ──► gbus ◄── pull-up (power-down)       │   │
   │        ▲                                           │   │
   │   Dref ┤◄── iref                                   │   │
   └────────┼───────────────────────────────────────────┘   │
            │                                               │
   clk, pd, code[7:0] ──► sequencer (vccd) ──► en, sw[7:0] ─┘
                                         └──► ready
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V | analog supply of the array, the loop and the switch drivers |
| vccd, vssd | supply | 1.62 to 1.98 V | sequencer supply, independent of vdda; it may be absent while vdda is up, and the macro then stays in power-down |
| iref | input (current) | 1 µA sunk into the macro, node near 0.8 V | reference from your own supply, with an output resistance of 100 MΩ or more; it may stay on in power-down and must be on before pd falls |
| iout | output (current) | 0 to 31.875 µA, node 0.35 to 0.9 V | sourced into the driver's diode-connected mirror input |
| clk | input | vccd logic | 4 MHz clock |
| pd | input | vccd logic, active high | power-down, asynchronous; its level while the supplies ramp is given under Operating conditions |
| code0 … code7 | input | vccd logic | DAC code, sampled on the rising edge of clk |
| ready | output | vccd logic | high when iout is within 1 LSB of the current of the code on the switches (see below) |

`ready` is high only when both of these hold: the wake-up count (HOLD + SETTLE = 59 cycles after en) has ended, and STEP = 20 cycles have passed since the switches last took a new code. It falls on the same clock edge that passes a new code to the switches, and on pd. A write of the code that the switches already hold changes nothing. While ready is high, iout is within 1 LSB of the settled current of the code on the switches, at every corner on transistors. After you change the code, wait for ready to rise before you rely on the new current.

## Operating conditions

| Condition | Range |
|---|---|
| vdda | 1.62 to 1.98 V |
| vccd | 1.62 to 1.98 V, either side of vdda |
| Temperature | −20 to 85 °C |
| clk | 4 MHz |
| iref | 1 µA, output resistance 100 MΩ or more |
| Load | nfet_01v8 diode, W/L = 4/1 µm, with up to 0.2 pF of wiring on iout |

A power-on reset holds the sequencer in reset while the supplies come up. You may ramp vdda and vccd in either order, or together within 10 µs, with pd at either level. If both ramp together more slowly, hold pd high until both are in range. iref must be on before pd falls, because the loop takes its bias from it. If you power up with pd low, iref may come later as a step to its value, and the macro then waits for it (Power-up, below). A reference that rises slowly can raise the regulation flag before the loop has settled, and at ss_cold ready has then risen with iout far from the current that iref calls for (a whole-macro run outside the benches). With such a reference, hold pd high until iref is at its value.

## Electrical characteristics

Each figure is the worst over the three corners tt (vdda 1.8 V, vccd 1.8 V, 25 °C), ss_cold (vdda 1.62 V, vccd 1.98 V, −20 °C, high R and C) and ff_hot (vdda 1.98 V, vccd 1.62 V, 85 °C, low R and C) on the nominal sample, unless the row names the mismatch run of 30 samples at tt. The view says what was simulated: "extracted" means the source array from its extracted layout (capacitance only) with every other block from its schematic, "schematic" means no drawn block, and "model" means the real-number model. The run is the `signoff run signoff/khaviq.toml` bench that made the figure.

| Parameter | Limit | Value | Corner | Mismatch run | View | Run |
|---|---|---|---|---|---|---|
| Full-scale current, code 255 | | 31.60 µA | tt | | extracted | fullscale |
| Full-scale error against 255/8 × iref, untrimmed | ±3% | −0.11% | ss_cold | σ 0.94%, mean ± 3σ −2.91% to +2.72% | extracted | fullscale |
| Full-scale change, vdda 1.62 to 1.98 V | 0.5% (goal) | 0.057% | ss_cold | | extracted | fullscale |
| DNL from the eight bit currents | 0.8 LSB | | | 0.37 LSB at code 128, worst of 30 | extracted | linearity |
| Endpoint INL from the eight bit currents | 1.5 LSB | | | 0.19 LSB at code 95, worst of 30 | extracted | linearity |
| Settled code currents against their endpoint line, whole macro | 1.5 LSB | 0.075 LSB | ff_hot | | extracted | dac |
| Active supply current, vdda and vccd, without iout | 10 µA | 7.93 µA | tt | | extracted | dac |
| Power-down current, vdda and vccd, iref on, power-on reset included | 100 nA | 2.21 nA | ff_hot | | extracted | dac |
| Power-down current with vccd at 0 V or ramping | 100 nA | 8.3 nA | ff_hot | | extracted | vccdoff |
| iout with vccd at 0 V or ramping, pd high | 1 LSB | 0.080 LSB | ff_hot | | extracted | vccdoff |
| Wake-up, fall of pd to 1 LSB of full scale | 20 µs | 12.5 µs | ss_cold | | extracted | dac |
| Bias-loop phase margin, codes 0 and 255 | 55° | 64.4° | ff_hot | | extracted | loop |
| Loop crossover, code 0 to code 255 | | 163 to 343 kHz | ss_cold, ff_hot | | extracted | loop |
| Model full scale against the transistors | 1% | 0.0095% | ff_hot | | model and extracted | model |
| Sequencer active current, 4 MHz, 1.8 V | reported | 7.68 µA | typical Liberty | | library | flow |
| Sequencer leakage | reported | 854 nA | ff_100C_1v95 Liberty | | library | flow |

The sequencer runs from vccd and is counted apart from the analog blocks. Its leakage at the fast hot library corner is far above the analog blocks' power-down current, so if the sequencer's supply stays up in power-down, budget for it separately. The analog blocks need no vccd in power-down.

## Wake-up and code changes

```
clk     _|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_
pd      ‾‾‾‾|_________________________________________________________________
en      ________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sw      0000000000000000000000000|code A ......................|code B .......
ready   _____________________________________________|‾‾‾‾‾‾‾‾‾|________|‾‾‾‾
            |<-2->|<--- HOLD = 40 --->|<-- later of SETTLE = 19 -->|<- STEP = 20 ->|
                                        and STEP = 20
iout    0 ..................... kick, settles ......... A ....... steps to B ....
```

When pd falls, en rises on the second rising clock edge and closes the loop with every switch off. gbus slews from vdda to its operating point and settles for HOLD = 40 cycles. The sequencer then passes the code to the switches on every following edge. ready rises when the wake-up count of HOLD + SETTLE cycles has ended and STEP = 20 cycles have passed since the switches took their code, so with a code other than 0 at release, ready rises 20 cycles after the release, 15.4 µs after pd falls. With code 0 at release it rises after SETTLE = 19 cycles.

| Timing | Value | Corner | View | Run |
|---|---|---|---|---|
| pd fall to en | 2 clock edges | | RTL | dac, logic |
| pd fall to release of the code | 42 cycles, 10.44 µs | every corner | extracted | dac |
| pd fall to ready, code 255 | 15.44 µs | every corner | extracted | dac |
| pd fall to iout within 1 LSB, code 255 | 12.5 µs | ss_cold | extracted | dac |
| Code change to ready | 20 cycles, 5.0 µs | every corner | extracted | dac |
| Slowest code step of the dac bench to 1 LSB (64 to 191) | 2.31 µs | ss_cold | extracted | dac |
| Largest iout error while ready is high | 0.13 LSB | tt | extracted | dac |
| Switch change to fall of ready | 1.9 ns | ss_cold | extracted | dac |

Each STEP count starts again when the switches change. A code that changes every cycle keeps ready low until 20 cycles after its last change. A change during the SETTLE count moves the rise of ready to 20 cycles after that change if that is later than the end of the wake-up count.

The sequencer needs no clock in power-down. pd clears every flop at once, even as a pulse shorter than a clock period, and the next fall of pd starts a new wake-up.

## Power-up

A power-on reset judges each supply from the other and holds the sequencer in reset, with en and every switch off, while the supplies come up. It releases the later supply between 1.12 and 1.52 V when the supplies ramp one after the other or together within 10 µs. On a slower common ramp the reset can release with both supplies below 1 V (note on the power-on reset, schematic). It draws only leakage, 0.71 nA at ff_hot, which the power-down current above includes. If pd is high as the reset releases, nothing changes: the next fall of pd starts the wake-up above, with its fixed count. If pd is low, en rises two clock edges after the release, and the count waits until a regulation flag rises: rep within about ±50 mV of ref and V(ref) above about 0.5 V, with iref present. The flag checks that the loop follows the reference, not the size of iref, so with a rising reference it can rise with iref still well below 1 µA. HOLD then counts from two edges after the flag is first seen, and the flag is held until pd or the next reset, so the release kick can't restart the wait. With iref absent, ready never rises.

| Power-up with pd low | Value | Corner | View | Run |
|---|---|---|---|---|
| Later supply at the reset's release, 10 µs ramps | 1.13 to 1.52 V | ff_hot, ss_cold | extracted | por |
| Later supply at the reset's release, 100 µs and 1 ms ramps, one supply after the other | 1.12 to 1.46 V | ff_hot, ss_cold | schematic | por_ramps |
| Highest iout before the code is released | 0.50 LSB | ff_hot | extracted | por |
| Clock edges from the flag to ready | 63 | tt, ss_cold | extracted | por |
| Both supplies valid to ready, iref 40 µs after the supplies | 62.1 µs | ff_hot | extracted | por |
| iout from every rise of ready, against its settled value | 0.0002 LSB | ff_hot | extracted | por |
| Rises of ready with iref absent | 0 | every corner | extracted | por |
| Current of the flag while en is high | 0.168 µA | tt | schematic | porblock |

A dip of vccd to 0.5 V resets the sequencer at every corner (at tt a dip below 0.82 V does), and the wake-up that follows waits for the flag as above (0.5 V for 10 µs in the por bench). A shallower dip leaves the sequencer running. ready is not valid while either supply is below its range. The flag checks the loop's input, not its output stage: at ss and sf, −20 °C, with vdda between 1.30 and 1.56 V, the loop can sit 25% off while rep is within the window. If you power up with pd low from a slowly rising vdda, hold iref off, or hold pd high, until vdda is in its range.

## Output compliance

iout holds within 0.5 LSB of its value at the 4/1 driver's full-scale voltage up to the compliance voltage below, at codes 255 and 128 (`compliance`). The margin above the 4/1 diode is 355 mV at ss_cold and 240 mV at its lowest, at fs, 85 °C, 1.62 V, where the switch works near the edge of saturation and the output resistance falls to 26 MΩ. A driver's mirror of twice the 4/1 density (2/1) keeps 100 mV of margin at every corner and crossing, so do not size the mirror input denser than W/L = 2/1 µm at full scale.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 4/1 driver's full-scale voltage | 0.835 V | 0.861 V | 0.806 V | compliance |
| Compliance voltage, code 255 | 1.257 V | 1.216 V | 1.233 V | compliance |
| Compliance voltage, code 128 | 1.360 V | 1.277 V | 1.361 V | compliance |
| Output resistance at the full-scale voltage, code 255 | 374 MΩ | 265 MΩ | 374 MΩ | compliance |

The compliance voltages come from a slow ramp of V(iout) and are good to a few tens of mV (note on the compliance).

![iout against V(iout) at three corners](compliance.png)

## Glitches and settling

gbus, the gate line that every unit shares, carries 10 pF to vdda, and each bit's driver returns to gbus the charge that the bit's units take from it as they switch. A code step therefore barely moves gbus (a dip of 6 to 12 mV at release), and what iout does at a step comes from the switches themselves. Each switch gate moves through a resistor, so units turn on and off over a few hundred nanoseconds. Units that turn on pass the charge of their source nodes into iout, which lifts iout above the new code's current for about a microsecond, and units that turn off pull iout slightly below zero when every unit turns off. At the major carry (127 to 128 and back), the units that turn off stop conducting before those that turn on start, most at ss_cold, so iout dips as well as overshoots. The glitch impulse below is iout's area above the higher and below the lower of the step's two settled currents.

The dac bench wakes the macro at code 255 and then steps through 0, 255, 4, 255, 127, 128, 127, 64 and 191: the step that turns every unit off and the one that turns every unit on, 4 to 255, which had the largest impulse on transistors outside the major carry among the model's worst pairs, a step across the top bit, the major carry both ways, and 64 to 191, which turns bit 7 on across several lower bits and is the slowest step found on transistors (make crossings, make slow-steps). Each code is held 7 µs. Settling is the time from the switch edge until iout stays within 1 LSB of the new code's current, and the dip is the lowest iout below the lower of the two settled currents. Figures are tt / ss_cold / ff_hot, from `signoff run signoff/khaviq.toml` (bench dac, extracted array).

| Step | Settling to 1 LSB (µs) | Glitch impulse (LSB·µs) | Dip (LSB) |
|---|---|---|---|
| 255 to 0 | 0.79 / 0.77 / 0.84 | 0.09 / 0.07 / 0.11 | 0.01 / 0.00 / 0.01 |
| 0 to 255 | 1.75 / 2.07 / 1.55 | 18.9 / 22.1 / 21.5 | 4.9 / 3.7 / 6.9 |
| 255 to 4 | 0.56 / 0.56 / 0.58 | 0.13 / 0.11 / 0.15 | 0.04 / 0.03 / 0.07 |
| 4 to 255 | 1.75 / 2.08 / 1.52 | 21.3 / 24.5 / 24.5 | 8.2 / 7.0 / 10.0 |
| 255 to 127 | 1.25 / 1.24 / 1.24 | 2.0 / 1.9 / 2.8 | 2.4 / 1.9 / 4.1 |
| 127 to 128 | 1.10 / 1.71 / 0.69 | 21.9 / 39.3 / 20.0 | 79.7 / 110.7 / 60.5 |
| 128 to 127 | 1.50 / 1.85 / 1.37 | 18.7 / 27.3 / 18.5 | 73.3 / 95.0 / 80.2 |
| 127 to 64 | 0.37 / 0.35 / 1.04 | 0.8 / 0.8 / 1.1 | 0.9 / 0.6 / 1.5 |
| 64 to 191 | 1.86 / 2.31 / 1.59 | 22.5 / 24.3 / 26.9 | 41.0 / 34.2 / 45.3 |

| Figure | Value | Corner | View | Run |
|---|---|---|---|---|
| Highest iout at release, over settled full scale | 1.33 | ff_hot | extracted | dac |
| Highest iout after the first code change, over settled full scale | 1.33 (0 to 255) | ff_hot | extracted | dac |
| Lowest iout over the wake-up and every step | −0.85 µA | ff_hot | extracted | dac |
| gbus dip at release | 12.5 mV | ss_cold | extracted | dac |
| Major-carry glitch impulse, 127 to 128 (aim 16 LSB·µs) | 39.3 LSB·µs | ss_cold | extracted | dac |
| Major-carry glitch impulse, 128 to 127 (aim 16 LSB·µs) | 27.3 LSB·µs | ss_cold | extracted | dac |
| Slowest code step over every pair of codes, model | 2.27 µs (0 to 182) | ss_cold | model | make model-search |
| Slowest of the model's ten slowest steps, transistors (0 to 191) | 2.54 µs | ss, −20 °C, 1.62 V, high R, resistor factor | extracted | make slow-steps |
| Slowest step found, transistors (64 to 191) | 2.66 µs | ss, −20 °C, 1.62 V, high R, resistor factor | extracted | make crossings |

Over every pair of codes, the largest glitch impulse on transistors is that of the major carry, 39.3 LSB·µs (127 to 128, ss_cold), and the deepest dip below the lower of the two currents is 110.7 LSB on the same step. Outside the carry the largest are 24.5 LSB·µs (4 to 255, ss_cold) and a dip of 28.8 LSB (37 to 246, ff_hot). These come from the model's worst pairs and the review's steps run on transistors at every corner (`glitch_steps`, note on the worst glitch step), because the model overstates turn-on impulses about twice.

If your driver must never see more than full scale, keep its enable off until ready rises after a wake-up. The macro has no ramp mode. If you ramp the code yourself, each step is a code step as above, and a ramp through 127 to 128 sees the major carry's glitch of up to 40 LSB·µs and a dip of up to 111 LSB for about a microsecond, which through a 1 MHz low-pass leaves the ramp's straight line by tens of LSB. A ramp that avoids the carry sees at most the 24.5 LSB·µs above at each large step, and less than 3 LSB·µs at steps of a few codes.

After pd rises, or after any step that turns units off, the units stop within 50 ns, but iout then decays as the macro's own 1.2 pF on iout discharges into your diode. After 255 to 0, iout is within 1 LSB of zero 0.8 µs after the switches change (dac bench), and a scratch run of the core at tt, not kept, took about 4 µs to fall below 0.1 LSB. The model carries this tail.

## Supply rejection and noise

Below the loop's crossover the loop holds the replica's current, and with it every unit's, against vdda ripple. Above it, gbus follows vdda through its 10 pF capacitor, and what is left moves iout. The worst lies between 1 and 2 MHz, where the loop's correction has faded and its phase has turned, and above 5 MHz, where vdda reaches iout through the units' drain capacitance (reported as a capacitance from vdda to iout).

| Figure | Value | Corner | View | Run |
|---|---|---|---|---|
| iout per volt of vdda, code 255, largest from 100 kHz to 4 MHz (aim 8 µA/V) | 14.8 µA/V (1 to 2 MHz) | ff_hot | extracted | psrr |
| iout per volt of vdda, code 255, at 100 kHz, 1 MHz, 4 MHz, 10 MHz | 0.32, 11.8, 5.7, 25.7 µA/V | tt | extracted | psrr |
| Direct capacitance from vdda to iout, code 255, 10 MHz (reported) | 510 fF | ss_cold | extracted | psrr |
| iout noise density at code 255, 1 kHz, 100 kHz, 1 MHz | 58.0, 26.5, 8.7 pA/√Hz | tt | extracted | noise |
| iout noise from 1 kHz to 1 MHz, code 255 (reported) | 19.7 nA, 0.157 LSB | tt | extracted | noise |
| iout noise from 1 kHz to 1 MHz, code 128 (reported) | 8.8 nA, 0.070 LSB | tt | extracted | noise |

Filter vdda for the macro above 500 kHz. 10 mV of ripple from a switching regulator between 1 and 2 MHz moves iout by up to about 1 LSB without filtering.

The noise figures are a .noise estimate with iout held at the driver's full-scale voltage. ngspice gives the kit's res_xhigh_po no noise, so the noise bench runs on copies of the netlists in which each of these resistors is a plain resistor of its nominal value, which restores their thermal noise but not their flicker noise.

## Feeding iref and sizing the driver's mirror

Sink 1 µA from iref to your own supply, never from vdda, with an output resistance of 100 MΩ or more. Every LSB is iref/8, so a 1% error in iref moves every code by 1%. The reference diode Dref inside the macro is an nfet_01v8 of W/L = 2.5/20 µm. Its node sits near 0.8 V at tt, so your source needs about 1 V of compliance below the supply it runs from. A source with 100 MΩ of output resistance loses 0.8% of its current to that node (design review, M5). The full-scale current above includes that loss, but the full-scale error and its spread are against 255/8 of the current that reaches iref, so the source's loss comes on top of them.

Size the driver's mirror input as an nfet_01v8 diode at W/L = 4/1 µm for full scale. The replica's drain is loaded by Dr, which has 8/255 of that diode's W/L at a longer length, so the replica sits near the output's voltage at full scale and the array copies it there. A mirror input at another current density moves V(iout) away from the replica's drain. The unit's cascode switch holds the change small (30 to 37 ppm over V(iout) from 0.35 to 0.9 V), but keep V(iout) at 0.9 V or below at full scale, so that every switch stays a cascode.

## Layout

The source array with its replica, resistors and gbus capacitor is drawn in Magic (`layout/khaviq_array.tcl`) and is 366.0 × 361.0 µm (132115 µm²), including a ring of dummy units, the trunk channel and the vdda bus. The units sit on a 23 × 15 grid of 15.14 × 22.93 µm cells, with every bit and the replica point-symmetric about the centre cell. vdda enters on metal4 at the middle of the top edge and reaches every unit within 6.4 Ω, on metal4 straps over a vssa shield, so that iout and the switch lines cross no vdda metal (95 fF from iout to vdda in the extraction). gbus runs over vdda metal, and the 10 pF gbus capacitor lies under the vdda bus. The signal pins are metal3 trunks at the bottom of the left channel: rep, iout, vssa, swb0 to swb7 and gbus. The OTA, diodes, pull-up, drivers, level shifters, power-on reset and sequencer are not drawn yet. The sequencer alone was placed and routed by the PDK's stock OpenROAD flow on sky130hd in a die of about 66 × 66 µm (`flow/`), with no routing or antenna violation and positive setup and hold slack at the slow and fast Liberty corners with a 5% derate.

![Source array layout](khaviq_array.png)

## Real-number model

`model/khaviq_dac_model.sv` has the ports of khaviq_dac, with supplies and iref as real values and iout as a real current, and instantiates the same sequencer RTL. It solves the loop from block runs of the replica, one unit, the OTA, the diodes and the driver's diode, each made at the corner, and adds the release and code-step kicks from a run of the switch drivers on the extracted array. Give it its parameter file with `+khaviq_params=FILE`. `signoff sim signoff/khaviq.toml model --corner CORNER` writes that file in its run folder, and `make model-params` keeps the tt and ss_cold files in `model/params/`. The model's full scale agrees with the transistors within 0.01% at every corner. Its settling after the steps that turn every unit on and off, the major carry both ways and 64 to 191 is within 20% of the transistors' at tt and ss_cold, except 127 to 128 at tt, where it errs long by 25%. It carries the output node's discharge after a turn-off, and its peaks are higher than the transistors' (1.52 against 1.21 times full scale at tt). Its supply current is that of the OTA and the replica while the loop runs, and the core's power-down current from the powerdown bench, so it leaves out the level shifters and the drivers. It carries no noise and no mismatch.

`make model-records` runs the 256-code transfer curve and a wake-up at every code on the model at every corner, and `make model-search` steps it between every pair of codes at tt and ss_cold. Both write `doc/model_records.md`.

## Verification status

Every row of the specification is met: on transistors at every corner, by the model against the transistors, by the sequencer's self-checking bench (0 failed checks with the tt and ss_cold parameter sets) and reset test (no unknown output with pd high or low at power-up), and by the routed sequencer. The items below are the project's own aims or limitations, which `signoff/pending` lists with their reasons. `signoff run signoff/khaviq.toml` therefore ends SIGNOFF OPEN, and `signoff run signoff/khaviq_array.toml` ends SIGNOFF PASS.

| Open item | Best figure | Aim |
|---|---|---|
| Major-carry glitch impulse, 127 to 128 | 39.3 LSB·µs (ss_cold) | 16 LSB·µs |
| Major-carry glitch impulse, 128 to 127 | 27.3 LSB·µs (ss_cold) | 16 LSB·µs |
| iout per volt of vdda, 100 kHz to 4 MHz | 14.8 µA/V (ff_hot, 1 to 2 MHz) | 8 µA/V |
| Loop crossover at code 0 | 163 kHz (ss_cold) | 250 kHz in the plan |
| Model's settling against the transistors, 127 to 128 at tt | +24.8% (errs long) | within 20% |
| Largest glitch impulse over the dac bench's steps | 39.3 LSB·µs (127 to 128, ss_cold) | 16 LSB·µs |
| Flag against a starved loop, vdda 1.30 to 1.56 V at ss and sf, −20 °C | not detected | a check of the OTA's output headroom |
| Msw above saturation at fs, 85 °C, 1.62 and 1.98 V | 32.1 and 87.8 mV | 100 mV |
| Ms above saturation at sf, −20 °C, 1.62 V | 91.9 mV | 100 mV |
| Model's glitch impulse against the transistors, turn-on steps | about twice | close enough to rank |

ngspice ignores the temperature coefficient of res_xhigh_po. The crossings, the sf and fs ones at both ends of the supply and of temperature among them, were run on the extracted array with every resistor length scaled by the coefficient (design review, Crossings, and the note on the mixed-process crossings). Every block works there, and every row of the specification holds. The switch's and the unit's margins above saturation fall below the project's 100 mV at the three mixed-process points in the table, and the compliance still holds there.

## Plots

Made by `make plots` from the run folders of `signoff run signoff/khaviq.toml`.

![Wake-up and code steps at three corners](wakeup_corners.png)

![DNL and INL of the worst mismatch sample](linearity_worst.png)

![Full-scale current over corners and supply](fullscale_supply.png)

![Loop gain and phase at codes 0 and 255](loop_bode.png)

![iout per volt of vdda ripple at codes 255 and 128](psrr.png)

![iout noise density at codes 255 and 128](noise.png)
