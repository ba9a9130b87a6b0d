* typical temp=-20 sample 2
.option seed=2 method=gear
.temp -20
