* typical temp=85 sample 1
.option seed=1 method=gear
.temp 85
