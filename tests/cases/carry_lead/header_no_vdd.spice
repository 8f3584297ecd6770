* stand-in corner without a supply parameter
.temp 25
