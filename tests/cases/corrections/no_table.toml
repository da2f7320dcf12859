# case of the corrections reader, in the form of the generated corrections file
source = "signoff run signoff/lna.toml at commit 776b89b"
fit_corner = "tt"
