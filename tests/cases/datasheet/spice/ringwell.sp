* ringwell top level, a hashed input of the datasheet tests
.end
