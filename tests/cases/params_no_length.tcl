# Test input: a resistor without its length.
set block tia
set instances {
    RFP {model rppd w 1 b 0 m 1}
}
