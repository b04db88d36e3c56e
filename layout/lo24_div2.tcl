# ------------------------------------------------------------------------------
# lo24_div2.tcl  Layout of the second divide-by-2 stage
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lo24_latch.tcl]

# Latch sizes as in lo24_latch2 (R_C 200 Ohm, R_T 359 Ohm, 2.71 kOhm sinks)
set latch [dict create \
    rc_w      1   rc_l     0.5  \
    rt_w      1   rt_l     1.12 \
    sink_w    1   sink_l   10.2 \
    tail_nf   4   tail_w   10   \
    sinksw_nf 1   sinksw_w 5]

# 8 um coupling caps (97 fF); the master drives the Q driver, so no dummies
set clock [dict create cc 8]

lo24::build lo24_div2 $latch $latch $clock 1
quit -noprompt
