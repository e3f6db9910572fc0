* preset differential pin amplitude a range (V), about 60 % of the smallest settled one
.param vx_h=0.5 vx_l=0.5
.param vx_settled_h=0.7
