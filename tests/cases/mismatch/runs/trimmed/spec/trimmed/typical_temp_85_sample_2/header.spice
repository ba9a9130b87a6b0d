* typical temp=85 sample 2
.option seed=2 method=gear
.temp 85
