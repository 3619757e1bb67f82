// functional cell models without delays
`define FUNCTIONAL
`define UNIT_DELAY
