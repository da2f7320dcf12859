# case of the corrections reader, in the form of the generated corrections file
fit_corner = "tt"
[offset_db]
s21_db = 0.0
nf_db = 0.0
iip3_dbm = 0.0
