* detector trim straps through 100 kohm; code 4 is the untrimmed centre
.param trim_code=4
btrim2 trim2_strap 0 v = ({floor(trim_code/4)}) * v(vstore)
btrim1 trim1_strap 0 v = ({floor(trim_code/2) - 2*floor(trim_code/4)}) * v(vstore)
btrim0 trim0_strap 0 v = ({trim_code - 2*floor(trim_code/2)}) * v(vstore)
rtrim2 trim2_strap trim2 100k
rtrim1 trim1_strap trim1 100k
rtrim0 trim0_strap trim0 100k
