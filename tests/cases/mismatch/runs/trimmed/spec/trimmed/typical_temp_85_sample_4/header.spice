* typical temp=85 sample 4
.option seed=4 method=gear
.temp 85
