* case deck holding the receiver
xdut pad vref out en cal trim4 trim3 trim2 trim1 trim0 vdd 0 umbraslicer_analog
.end
