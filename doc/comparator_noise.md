# Comparator noise estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the comparator_noise bench estimates the input-referred noise in two parts and adds them in power. Every figure here is from the schematic (leaf cells as netlisted from xschem), with mismatch off.

## Preamp

The preamp output noise is integrated from 1 Hz to 10 GHz by `.noise`, with the clock low so that the StrongARM input pair is its load, and divided by the preamp gain at the comparator pins. The top plates are driven through the array capacitance and held by a noiseless 10 GOhm, so the sampled kT/C stays in the sampling budget.

## StrongARM

The StrongARM input pair integrates its channel noise on its drains XN and XP from the clock edge until a cross-coupled NMOS turns on. With G the integral of gm over that window (the mean of XM6 and XM7), its input-referred noise is

    v^2 = 4 k T gamma / G + 2 k T Cx / G^2

where the second term is the reset kT/C of the two drains. The bench follows one clock edge in a transient and takes G, the drain charge and the window from the saved device values. Cx is the drain charge over the drop of the drains, and G over the drain charge is the mean gm/Id of the window. gamma comes from `.noise` on a copy of the input device biased at the terminal voltages where half of G is reached. The StrongARM share is then divided by the preamp gain. At tt, for example, the window is 136 ps with a gm/Id of 9.3 /V, which is higher than the 3 to 5 /V of the pair at its quiescent point, because the pair passes through weak inversion while the tail switch turns on.

| Corner | Window | gm/Id | Cx | gamma | StrongARM at its input | Preamp gain | Preamp share | StrongARM share | noise_uv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 136 ps | 9.3 /V | 4.4 fF | 1.79 | 0.92 mV | 10.7 | 146 uV | 86 uV | 170 |
| ss_cold | 214 ps | 12.8 /V | 4.6 fF | 1.75 | 0.67 mV | 12.2 | 117 uV | 55 uV | 129 |
| ss_hot | 215 ps | 10.9 /V | 4.8 fF | 1.73 | 0.88 mV | 9.0 | 163 uV | 98 uV | 190 |
| ff_cold | 94 ps | 8.9 /V | 4.1 fF | 2.28 | 1.03 mV | 12.2 | 134 uV | 84 uV | 158 |
| ff_hot | 100 ps | 7.7 /V | 4.2 fF | 1.80 | 1.19 mV | 9.0 | 186 uV | 132 uV | 228 |

Each row was printed by `signoff sim signoff/sortdac.toml comparator_noise --corner CORNER --at vcm=0.75 -j 2`, and the run log gives the window, gm/Id, Cx and gamma.

## Transient check

A seeded transient checks the StrongARM part (`offline/strongarm_noise_check.sp`, outside CI). It drives the StrongARM and SR latch alone from the preamp output common mode, through 2 kOhm and 60 fF, so that kickback behaves as it does on the preamp outputs during the window. A current source across each input device carries sqrt(4 k T gamma gm(t)) times a seeded trrandom Gaussian in 4 ps steps. gm(t) comes from two replicas of the device that follow its terminals, one with 1 mV more on its gate, and gamma from the same `.noise` run as the bench. The deck first computes the bench's estimate for this circuit, then decides 400 cycles at plus that estimate and 400 at minus it. `tools/strongarm_noise_sigma.py` fits a Gaussian to the two fractions of high decisions and gives a 95 % interval from their binomial spread.

| Corner | Estimate (window only) | Estimate with drain reset | High decisions at +/- | Measured sigma (95 % interval) | Offset |
|---|---|---|---|---|---|
| tt | 0.935 mV | 0.952 mV | 0.935, 0.075 | 0.633 mV (0.577 to 0.690) | -0.02 mV |
| ff_hot | 1.212 mV | 1.242 mV | 0.930, 0.062 | 0.806 mV (0.734 to 0.877) | 0.02 mV |

The rows were made with

    signoff sim offline/strongarm_noise_check.toml strongarm_noise_check --corner tt -j 2
    signoff sim offline/strongarm_noise_check.toml strongarm_noise_check --corner ff_hot --at common=1.264 -j 2

which took 6.4 and 6.0 CPU-minutes. The deck's `common` parameter defaults to the preamp output common mode at tt (1.115 V). At another corner, pass that corner's value, which comparator_headroom prints, with `--at common=VALUE`.

The estimate is about 1.5 times the measured noise at both corners, because the pair goes on integrating after the cross-coupled NMOS turn on, which the window leaves out. The check models only the channel noise of the input pair, while the cross-coupled devices add their own noise after the window, so the estimate is kept as it is. The decisions show no memory of the one before. At tt and +0.935 mV, for example, 0.933 of the decisions after a high one were high, and 0.962 of those after a low one (373 and 26 cases).
