# kuslice register file generator
