* SABIT bench parts: the SiPM, bond wires, reference current and threshold source.
* Bench parts only: none of this is inside the IP.
*
* SiPM (bench figures from the specification; the PIST paper, "SiPM readout picosecond timing chip",
* gives the device class): terminal capacitance 45.9 pF, gain 8e4, current pulse
* i(t) = I0 (1 - exp(-t/tau1)) exp(-t/tau2), tau1 = 1.22 ns, tau2 = 4.22 ns.
* Charge of one photoelectron q1 = 8e4 * 1.602e-19 C = 12.8 fC; the pulse's area is
* I0 (tau2 - tau1 tau2 / (tau1 + tau2)) = 3.2736 ns * I0, so I0 = 3.915 uA per photoelectron.
.param sipm_ct = 45.9p
.param sipm_tau1 = 1.22n
.param sipm_tau2 = 4.22n
.param sipm_i0 = {8e4 * 1.602e-19 / (sipm_tau2 - sipm_tau1 * sipm_tau2 / (sipm_tau1 + sipm_tau2))}
*
* Bond wire: 1.5 mm of 25 um gold, L = 1.5 nH, R = 0.15 Ohm; the input pad adds 0.15 pF on chip.
.param bw_l = 1.5n
.param bw_r = 0.15
.param pad_c = 0.15p
*
* One bond wire from a board net (a) to a chip pad (b).
.subckt bondwire a b
lw a m {bw_l}
rw m b {bw_r}
.ends
*
* The SiPM at the input: its anode (a) carries the avalanche current out of the device and into the
* chip's `in` through a bond wire; the SiPM's return is board ground (gnd_b). Ct sits between the anode
* and board ground. The pulse source is given by the bench as a current into node a (see sipm_pulse).
.subckt sipm_in anode_src pin gnd_b
ct anode_src gnd_b {sipm_ct}
xbw anode_src pin bondwire
cpad pin gnd_b {pad_c}
.ends
*
* Supplies reach the chip through bond wires: one each on avdd, dvdd and dvss, two in parallel on avss
* (DR-7). The board supplies are ideal sources at the board; board decoupling is not modelled.
.subckt supply_wires avdd_b avdd dvdd_b dvdd avss dvss gnd_b
xa avdd_b avdd bondwire
xd dvdd_b dvdd bondwire
xs1 gnd_b avss bondwire
xs2 gnd_b avss bondwire
xds gnd_b dvss bondwire
.ends
*
* Reference current: 10 uA from the board into the chip's iref pin, with 10 MOhm in parallel.
.subckt iref_src avdd_b pin
ir avdd_b pin dc 10u
rp avdd_b pin 10meg
.ends
