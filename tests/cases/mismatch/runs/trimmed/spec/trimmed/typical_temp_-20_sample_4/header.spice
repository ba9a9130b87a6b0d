* typical temp=-20 sample 4
.option seed=4 method=gear
.temp -20
