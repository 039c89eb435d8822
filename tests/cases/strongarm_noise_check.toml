# Seeded transient check of the StrongARM noise estimate, run outside CI with signoff sim

include = "signoff/sortdac.toml"

[[bench]]
name = "strongarm_noise_check"
deck = "benches/strongarm_noise_check.sp"
post = "python3 tools/strongarm_noise_sigma.py"
minutes = 30
