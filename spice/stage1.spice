* ------------------------------------------------------------------------------
* stage1.spice    Stage 1: drawn sampler and its switch leaf
* ------------------------------------------------------------------------------

.subckt stage1 INP INN OUTP OUTN OPIP OPIN VCM VCMI VREFP VREFN
+ Y1HP Y1HN Y1LP Y1LN Q2 Q2B Q2F Q2FB Q3 Q3B Q3P Q4 Q4B
+ E1P E1PB E1Z E1ZB E1M E1MB VDDA VSS

xsampler INP INN CSP CFP CSN CFN AHP ALP AHN ALN BHP BLP BHN BLN
+ X1P X1N Y1HP Y1HN Y1LP Y1LN VCMI Q3 Q3B Q3P VDDA VSS sampler

xswitch  CSP CFP CSN CFN AHP ALP AHN ALN BHP BLP BHN BLN X1P X1N
+ OUTP OUTN OPIP OPIN VCM VREFP VREFN Q2 Q2B Q2F Q2FB Q4 Q4B
+ E1P E1PB E1Z E1ZB E1M E1MB VDDA VSS stage1_switches

.ends stage1
