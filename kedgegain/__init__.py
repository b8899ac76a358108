"""kedgegain: measurement and model code of the programmable gain amplifier IP."""
