# Characterisation of the clatchet cells
