* ============================================================================
* lna_caps.spice  input, feedback and driver coupling capacitors
* ============================================================================
.subckt lna_caps plate inp fb out drvin VSSA

* ---------------------------------------------------------------- input coupling
* Cin 5 pF: ten times the input pair's gate load, -0.3 dB
xcin inp plate sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mult=1

* ---------------------------------------------------------------- feedback divider
* Gain 1 + Cg/Cf = 9. Cf is one 0.5 pF unit; each Cg unit is trimmed to 0.48 pF
* so that the 0.15 pF of gate and wire on fb completes the eighth unit.
xcf  fb out  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
xcg1 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg2 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg3 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg4 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg5 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg6 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg7 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1
xcg8 fb VSSA sky130_fd_pr__cap_mim_m3_1 w=15.36 l=15.36 mult=1

* ---------------------------------------------------------------- driver coupling
* Ccd 2 pF: thirty times the follower's input load
xccd drvin out sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mult=1

* ---------------------------------------------------------------- LNA compensation
* Cc 0.5 pF on the LNA output: with the core extracted the loop crossed at
* 89 MHz at ff_hot with 44.6 deg of margin; Cc brings the crossing to about
* 65 MHz. Top plate on VSSA, so its bottom plate shares Ccd's on out.
xcc VSSA out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1

.ends lna_caps
