// Read first, ahead of the kit's cell models: their functional view without delays (flow/gates.py).
`define FUNCTIONAL
`define UNIT_DELAY
