class CharacteriseError(Exception):
    pass
