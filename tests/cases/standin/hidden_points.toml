# The (C, R) points that the stand-in measurements are made at, as scale factors against nominal.
# Only the stand-in generator, the recovery bench and the surface check read this file.

[[point]]
name = "outside"
c_scale = 1.20
r_scale = 0.60

[[point]]
name = "inside"
c_scale = 1.03
r_scale = 0.95
