# Hand-made test input in the form of a signoff limits file

[[spec]]
name   = "gain"
figure = "rf.s21_db"
min    = 12

[[spec]]
name   = "twice"
figure = "rf.nf_db"
max    = 5.5

[[spec]]
name   = "twice"
figure = "rf.nf_db"
max    = 6

[[spec]]
name   = "worded"
figure = "rf.s11_db"
max    = "-10"

[[spec]]
name    = "flagged"
figure  = "rf.s12_db"
max     = true
