"""regsyn: matched analog cells on SKY130 thick-oxide devices."""

__version__ = "0.1.0"
