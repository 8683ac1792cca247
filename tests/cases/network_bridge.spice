* resistor bridge with a loop and a dead end, values with SPICE suffixes
.subckt bridge p p__a p__c p__d
Ra p p__a 47
Rb p p__b 0.12k
Rc p__a p__b 330
Rd p__a p__c 82
Re p__b p__c 5.6e1
Rf p__c p__d 15000m
Rg p__d p 1k
Rh p__d p__e 2.2meg
.ends bridge
