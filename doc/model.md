# Behavioural model

runsar/model.py describes the converter by its equations, and runsar/blocks.py gets every parameter of those equations from short simulations of the blocks, made in the bench that uses the model, at that bench's corner and mismatch sample. Nothing is typed in and nothing is cached between runs. Two command benches use it. `model` judges the SNDR row on ten mismatch samples at typical, and `convert` runs the block simulations beside its eight-conversion DC run at every corner and compares the model's codes with the transistors'.

## Equations

The differential input v(t) is tracked on eighteen bottom plates. Plate k follows its own input with a delay τ_k that depends on the voltage on that input, and the array holds the capacitance-weighted mean of the plates when the top switches open:

    v_held = Σ_k c_k · (v(t_s − τ_k,p) + v(t_s − τ_k,n)) / 2 + n_top

Here c_k are the plates' shares of the array, taken from the measured bit weights (the dummy counts as one unit), τ_k,p and τ_k,n are the P-side and N-side delays at the voltages on VINP and VINN, and n_top is the top plates' sampled noise referred to the input.

The top plates start each track with the difference that the last held input leaves against the new one, and the top switches pull it down through a time constant τ_top for the four clock periods T in which the controller tracks (c11 to c2). What is left is held with the sample:

    v_held,n = v_n + r · (v_held,n−1 − v_n) + n_top,   r = exp(−T / τ_top)

where v_n is the plates' mean above. After power-down the clamps leave both top plates at VSS, so the first frame starts from v_held = 0. The residue r is a first-order filter on the held inputs, which takes (1 − r)/(1 + r) of a tone near Nyquist; with working top switches τ_top is about 0.5 ns and r is nil. The static transfer (INL, DNL) is taken for held DC inputs, where the residue leaves nothing.

At DAC code D the comparator sees

    v_gate = A · (v_held − L(D)),   L(D) = L_128 + Σ_i w_i · (d_i − [i = 7])

where A is the array's gain from the held input to the top plates, w_i the input-referred weight of bit i, and L_128 the input at which the top plates balance at code 128 while the comparator integrates, so the comparator's kick on the array is part of it. The comparator decides high when v_gate + n_cmp exceeds its offset V_os. Its decision time is

    t_d(v) = t_10mV + τ_regen · ln(10 mV / |v|)

and a decision with t_d longer than half a clock period (20.8 ns) is metastable, in which case the SR latch keeps the decision it held. The SAR search and the test mode are the controller's own: eight trials from the MSB, or one at TC.

## Block simulations

| Parameter | Block simulation | Deck |
|---|---|---|
| A, w_i, L_128 | the whole core with its controller lines driven by sources, one held input of 0 V: the comparator fires once at code 128, then the code steps to 0 and to 128 plus each lower bit, one period each | benches/model_array.sp |
| τ_k against input, n_top, τ_top | .noise of the top-plate difference with the core in power-down at mid-scale, since the bootstraps' floating nodes have no operating point while they boost; then a transient with SAMPLE held high after PD release, VINP ramped from 0 up to 1 V and back at 5 mV/ns (VINN mirrored), each plate's lag behind its source over the slope read at 21 levels, the upper half on the rising ramp and the lower half on the falling one. τ_top is the least-squares fit of de/dt = −A · dv/dt − e/τ_top to the top-plate difference e over both ramps, 10 ns clear of each turn; top plates that follow the input give an infinite τ_top and r = 1 | benches/model_sampler.sp |
| V_os | the offset deck's trip-point search on the sample's own mismatch | benches/offset.sp |
| t_10mV, τ_regen | the decision deck at 10 mV and 1 mV, with the sample's offset added to the inputs | benches/decision.sp |
| n_cmp | .noise of the input pair at its bias at the onset of regeneration, read from the 1 mV decision run | benches/model_noise.sp |

The gain A is the sum of the measured top-plate steps scaled by 256/255, because the dummy unit samples the input but takes no code. The weights and A both come from one held sample, so the top-plate parasitic and the array's mismatch are in both.

The two noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The comparator's is integrated from 2 MHz to 1/(2T), where T is the time from LATCH to the onset of regeneration in the decision run. The latch devices' own noise is left out. An earlier estimate at the latch's DC balance point gave about fifteen times more (1.94 mV against 0.13 mV at typical), and doc/failures.md says why that point was the wrong one.

## What the model leaves out

The model has no DAC settling error (the MSB residue before each decision is printed by `convert` as `msb_drift_mv`), no kick of the comparator returned through the drivers, and no supply or reference noise. The first is under 0.4 mV by the convert bench. The second shifts the converter's transitions near both ends of the range by up to 0.23 LSB on transistors (the transitions bench in doc/crossings.md), which the model reads as ideal. With the matched drivers and the NMOS top switches the model and the transistors give the same eight codes at every corner and at the crossing ff_1p08V_85C.

## Outputs

`model` prints the SNDR, ENOB, SFDR, the largest harmonic and THD of a −1 dBFS coherent sine at 999.5 kHz (4096 samples), the worst INL and DNL from the static transfer without noise (transitions found on a ramp of 1/256 LSB steps, end-point fit), the number of metastable decisions, and every block figure (among them `top_tau_ns`, left out when τ_top is infinite, and `top_residue`). It writes model_spectrum.txt and model_linearity.txt into its run folder, which the datasheet's plots read. `convert` prints the model's codes beside the transistors' (the eight inputs held in turn from power-down, so that the residue acts on them as on the transistors), model_error_lsb, every block figure, and the same dynamic figures at its corner under names that start with `model_` (`model_sndr_db`).
