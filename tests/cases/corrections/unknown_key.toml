# case of the corrections reader, in the form of the generated corrections file
source = "signoff run signoff/lna.toml at commit 776b89b"
fit_corner = "tt"
fit_profile = 0
[offset_db]
s21_db = 0.0
nf_db = 0.0
iip3_dbm = 0.0
