# OpenSTA: register -> sram16x16 -> register, every corner

Produced by `make views-sta` (`python -m bitcellmargins.views sta`): OpenSTA reads the kit's standard-cell Liberty nearest to the corner and the macro's Liberty, links the gate-level netlist (bitcellmargins.views.sta.netlist: registers, and2 clock gates for SAE/WE, PCHB = !clk), clock 4 ns, propagated clock.

## sram16x16_ff_1p20V_27C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.2502 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2337 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.1262 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.4454    2.4454   clock network delay (propagated)
             0.0435    0.0000    2.4454 ^ u_mac/SAE (sram16x16)
   0.0016    0.0258    0.1942    2.6396 ^ u_mac/DOUT0 (sram16x16)
             0.0258    0.0000    2.6396 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.6396   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1102    3.8898   library setup time
                                 3.8898   data required time
-------------------------------------------------------------------------------
                                 3.8898   data required time
                                -2.6396   data arrival time
-------------------------------------------------------------------------------
                                 1.2502   slack (MET)
```

## sram16x16_ff_1p32V_125C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.4534 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2059 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.0705 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.3052    2.3052   clock network delay (propagated)
             0.0292    0.0000    2.3052 ^ u_mac/SAE (sram16x16)
   0.0018    0.0255    0.1696    2.4749 ^ u_mac/DOUT0 (sram16x16)
             0.0255    0.0000    2.4749 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.4749   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.0717    3.9283   library setup time
                                 3.9283   data required time
-------------------------------------------------------------------------------
                                 3.9283   data required time
                                -2.4749   data arrival time
-------------------------------------------------------------------------------
                                 1.4534   slack (MET)
```

## sram16x16_fs_1p20V_27C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.2081 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2335 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.1083 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.4445    2.4445   clock network delay (propagated)
             0.0424    0.0000    2.4445 ^ u_mac/SAE (sram16x16)
   0.0016    0.0293    0.2361    2.6805 ^ u_mac/DOUT0 (sram16x16)
             0.0293    0.0000    2.6805 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.6805   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1113    3.8887   library setup time
                                 3.8887   data required time
-------------------------------------------------------------------------------
                                 3.8887   data required time
                                -2.6805   data arrival time
-------------------------------------------------------------------------------
                                 1.2081   slack (MET)
```

## sram16x16_sf_1p20V_27C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.201 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.233 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.1021 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.4439    2.4439   clock network delay (propagated)
             0.0416    0.0000    2.4439 ^ u_mac/SAE (sram16x16)
   0.0016    0.0309    0.2433    2.6872 ^ u_mac/DOUT0 (sram16x16)
             0.0309    0.0000    2.6872 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.6872   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1118    3.8882   library setup time
                                 3.8882   data required time
-------------------------------------------------------------------------------
                                 3.8882   data required time
                                -2.6872   data arrival time
-------------------------------------------------------------------------------
                                 1.2010   slack (MET)
```

## sram16x16_ss_1p08V_125C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 0.7319 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2766 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.1485 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.6744    2.6744   clock network delay (propagated)
             0.0620    0.0000    2.6744 ^ u_mac/SAE (sram16x16)
   0.0015    0.0463    0.4000    3.0745 ^ u_mac/DOUT0 (sram16x16)
             0.0463    0.0000    3.0745 ^ u_q0/D (sg13g2_dfrbp_1)
                                 3.0745   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1937    3.8063   library setup time
                                 3.8063   data required time
-------------------------------------------------------------------------------
                                 3.8063   data required time
                                -3.0745   data arrival time
-------------------------------------------------------------------------------
                                 0.7319   slack (MET)
```

## sram16x16_ss_1p08V_m40C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 0.6827 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2764 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.1492 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.6740    2.6740   clock network delay (propagated)
             0.0615    0.0000    2.6740 ^ u_mac/SAE (sram16x16)
   0.0015    0.0423    0.4513    3.1253 ^ u_mac/DOUT0 (sram16x16)
             0.0423    0.0000    3.1253 ^ u_q0/D (sg13g2_dfrbp_1)
                                 3.1253   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1920    3.8080   library setup time
                                 3.8080   data required time
-------------------------------------------------------------------------------
                                 3.8080   data required time
                                -3.1253   data arrival time
-------------------------------------------------------------------------------
                                 0.6827   slack (MET)
```

## sram16x16_ss_1p20V_27C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.1446 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2329 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.0789 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.4430    2.4430   clock network delay (propagated)
             0.0406    0.0000    2.4430 ^ u_mac/SAE (sram16x16)
   0.0016    0.0343    0.2995    2.7425 ^ u_mac/DOUT0 (sram16x16)
             0.0343    0.0000    2.7425 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.7425   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1129    3.8871   library setup time
                                 3.8871   data required time
-------------------------------------------------------------------------------
                                 3.8871   data required time
                                -2.7425   data arrival time
-------------------------------------------------------------------------------
                                 1.1446   slack (MET)
```

## sram16x16_tt_1p20V_27C.lib

- path 1: macro -> register (SAE -> DOUT0 -> u_q0/D) | u_mac -> u_q0 | slack 1.2052 ns (MET)
- path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising) | u_din0 -> u_mac | slack 2.2333 ns (MET)
- path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising) | u_wl0 -> u_mac | slack 2.106 ns (MET)

```
path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)
Startpoint: u_mac (rising edge-triggered flip-flop clocked by clk')
Endpoint: u_q0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       2.0000    2.0000   clock clk' (rise edge)
                       0.4442    2.4442   clock network delay (propagated)
             0.0420    0.0000    2.4442 ^ u_mac/SAE (sram16x16)
   0.0016    0.0298    0.2392    2.6833 ^ u_mac/DOUT0 (sram16x16)
             0.0298    0.0000    2.6833 ^ u_q0/D (sg13g2_dfrbp_1)
                                 2.6833   data arrival time

                       4.0000    4.0000   clock clk (rise edge)
                       0.0000    4.0000   clock network delay (propagated)
                       0.0000    4.0000   clock reconvergence pessimism
                                 4.0000 ^ u_q0/CLK (sg13g2_dfrbp_1)
                      -0.1115    3.8885   library setup time
                                 3.8885   data required time
-------------------------------------------------------------------------------
                                 3.8885   data required time
                                -2.6833   data arrival time
-------------------------------------------------------------------------------
                                 1.2052   slack (MET)
```

