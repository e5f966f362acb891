column bench excerpt
xfuse_a0 wlp_a0 fa_a0 antifuse r=30k
xfuse_a1 wlp_a1 fa_a1 antifuse r=1e12 leak=1u
xfuse_a2 wlp_a2 fa_a2 antifuse r=30k
xfuse_a3 wlp_a3 fa_a3 antifuse r=1e12 leak=1u
xfuse_a4 wlp_a4 fa_a4 antifuse r=30k
xfuse_a5 wlp_a5 fa_a5 antifuse r=1e12 leak=1u
xfuse_a6 wlp_a6 fa_a6 antifuse r=30k
xfuse_a7 wlp_a7 fa_a7 antifuse r=1e12 leak=1u
xfuse_a8 wlp_a8 fa_a8 antifuse r=30k
xfuse_a9 wlp_a9 fa_a9 antifuse r=1e12 leak=1u
xfuse_a10 wlp_a10 fa_a10 antifuse r=30k
xfuse_a11 wlp_a11 fa_a11 antifuse r=1e12 leak=1u
xfuse_a12 wlp_a12 fa_a12 antifuse r=30k
xfuse_a13 wlp_a13 fa_a13 antifuse r=1e12 leak=1u
xfuse_a14 wlp_a14 fa_a14 antifuse r=30k
xfuse_a15 wlp_a15 fa_a15 antifuse r=1e12 leak=1u
xfuse_b0 wlp_b0 fa_b0 antifuse r=5k
xfuse_b1 wlp_b1 fa_b1 antifuse r=30k
xfuse_b2 wlp_b2 fa_b2 antifuse r=5k
xfuse_b3 wlp_b3 fa_b3 antifuse r=30k
xfuse_b4 wlp_b4 fa_b4 antifuse r=5k
xfuse_b5 wlp_b5 fa_b5 antifuse r=30k
xfuse_b6 wlp_b6 fa_b6 antifuse r=5k
xfuse_b7 wlp_b7 fa_b7 antifuse r=30k
xfuse_b8 wlp_b8 fa_b8 antifuse r=5k
xfuse_b9 wlp_b9 fa_b9 antifuse r=30k
xfuse_b10 wlp_b10 fa_b10 antifuse r=5k
xfuse_b11 wlp_b11 fa_b11 antifuse r=30k
xfuse_b12 wlp_b12 fa_b12 antifuse r=5k
xfuse_b13 wlp_b13 fa_b13 antifuse r=30k
xfuse_b14 wlp_b14 fa_b14 antifuse r=5k
xfuse_b15 wlp_b15 fa_b15 antifuse r=30k
