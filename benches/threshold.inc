* threshold code, held at every corner
.param code=20
