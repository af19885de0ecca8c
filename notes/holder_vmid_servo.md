# Holder servo on VMID

The holder now servos VMID itself against VREF. The servo pair sets the current of the NMOS
shifter (MPSET), the string integrates its difference from the fixed sink MNSINK on CSTR, and the
sleep and active states share one loop, scaled by the bias master.

Failures met while sizing it, at the schematic level (`stability` and `midop` benches):

| Failure | Cause | Fix |
|---|---|---|
| With HBA high and VSTK at VDD (reset, sleep entry) VMID sat +141 mV (sf_cold) to -72 mV (fs_hot) from VSTK/2 | a thick-oxide servo pair needs about 1.1 V of Vgs at uA, more than VREF = 0.81 V, and a standard-Vt PMOS output cannot carry uA with Vsg below VMID; the tail and the sink fell into triode unequally | thin-oxide servo pair (its Vds stays near VSTK/2 - 0.5 V in every state), 40 um NMOS output, and an lvt PMOS output with its lvt shifter, gated through a transmission gate and held at VDD (= VSTK) in sleep. The offsets with VSTK at VDD are now -3 to -9 mV |
| Sleep offset of +12 mV at fs_hot, +24 mV after the sleep bias was cut to a third | junction leakage from the tail node of a thin pair with its body on VSS, comparable with picoamp tail currents | pair bodies on TAIL; +4 mV at fs_hot |
| The sleep copy drew 160 nA at tt | the operating point left cells at their metastable point despite `.nodeset` | benches tie each cell's rail-side node to its rail through 1 kOhm, which carries nothing once the cell holds |
| The load step never happened | `@istep$copy[pulse]` reads `$copy[pulse]` as a list index | literal source names in the `alter` |
| Transient time step collapsed at slow_cold | the idle step source kept a 1 ns edge at 1 s inside a 26 s run | idle pulses put their edges at 1e6 s |

Open: the holder draws 12 uA from VSTK at TIB 01 and tt, 6 uA at sf_cold and 19 uA at fast_hot,
because the active legs run from VDD. Drain-induced gain in the L = 0.5 um outputs raises the
output to shifter ratio above 10 at VDDH. The active overshoot is 8.8 % at fast_hot against a 10 % row.
