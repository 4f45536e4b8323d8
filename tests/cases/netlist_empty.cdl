* Comments only, no subcircuit
