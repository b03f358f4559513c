# Block

No generated table in here.
