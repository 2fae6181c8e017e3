* The sequencer's wake-up order as bench PWL sources (2 ns edges): bias and
* preset from 0.1 us, loop and boost from 1.1 us, boost ends at 4.1 us.
VENB enb 0 pwl(0 0 0.1u 0 0.102u {vdd})
VPRE pre 0 pwl(0 0 0.1u 0 0.102u {vdd} 1.1u {vdd} 1.102u 0)
VENL enl 0 pwl(0 0 1.1u 0 1.102u {vdd})
VBST bst 0 pwl(0 0 1.1u 0 1.102u {vdd} 4.1u {vdd} 4.102u 0)
