* Cascode gate divider
.subckt cascode_bias top vcas vss
XRtop top vcas vss rppd w=1u l=6.7u b=0  ; 1.8 kohm
XRbot vcas vss vss rppd w=1u l=39.4u b=0  ; 10.2 kohm, vcas at 0.85 of vdd
XCbyp vcas vss cap_cmim w=36.5u l=36.5u  ; 2 pF, 3 ns with the divider
.ends cascode_bias
