# ============================================================================
# sizes.toml  hand sizes of the core, a test input
# ============================================================================
# A copy of the sizes file that make sizing wrote, kept as a test input.

[sizes]
iq_typ               = 0.00146
m                    = 50
g                    = 0.6
k                    = 4
rl                   = 165.0
floor                = 0.3
fingers              = 8
emitters             = 4
ballast              = 2.5
emitter_wiring       = 0.99
cin                  = 6e-12
cout                 = 1e-11
termination          = 50.0
rfeed                = 500.0
cb                   = 2e-12
wiring_base          = 3e-14
wiring_collector     = 4e-14
attenuation          = 0.6
rsh                  = 1000.0
cdet                 = 5e-13
detector_fingers     = 4
detector_emitters    = 1
detector_ballast     = 50.0
cs                   = 2e-13
follower_rout        = 1000.0
follower_ratio       = 1.49
follower_boost       = 4e-05
divider_upper        = 240000.0
divider_lower        = 160000.0
margin_target        = 45.0
follower_tail        = 1e-05
follower_sink        = 5e-05
offset               = 0.001
rrep_match           = 0.005
mirror_error         = 0.01
divider_residual     = 0.005
ptat_bend            = 0.005
reference_core       = 1.6e-05
follower             = 8.3e-05
startup              = 3e-06
rb                   = 666.6666666666667
rrep                 = 8250.0
rs                   = 8085.0
id0_typ              = 4.3799999999999996e-06
follower_unity       = 651209.2731255584

[corner.typ]
vdd                  = 1.2
iq_reference         = 0.00146
replica_sink         = 1.168e-05
twin                 = 4.3799999999999996e-06
follower_tail        = 1e-05
set_point            = 0.9575786824152954
follower_unity       = 651209.2731255584

[corner.slow_hot]
vdd                  = 1.08
iq_reference         = 0.0015662003344996706
replica_sink         = 1.2529602675997366e-05
twin                 = 4.698601003499011e-06
follower_tail        = 1.0727399551367609e-05
set_point            = 0.7911761561842187
follower_unity       = 545656.1192125239

[corner.fast_cold]
vdd                  = 1.32
iq_reference         = 0.0012723140736939133
replica_sink         = 1.0178512589551307e-05
twin                 = 3.816942221081739e-06
follower_tail        = 8.714479956807626e-06
set_point            = 1.131087522351949
follower_unity       = 813027.6176266606

[corner.slow_cold_low]
vdd                  = 1.08
iq_reference         = 0.0010409842421132017
replica_sink         = 8.327873936905614e-06
twin                 = 3.1229527263396046e-06
follower_tail        = 7.130029055569876e-06
set_point            = 0.8907103763519658
follower_unity       = 665204.4144218131

[corner.fast_hot_low]
vdd                  = 1.08
iq_reference         = 0.0019142448532773752
replica_sink         = 1.5313958826219004e-05
twin                 = 5.742734559832126e-06
follower_tail        = 1.311126611833819e-05
set_point            = 0.7914102802639944
follower_unity       = 666913.0345930848
