from ..sta import StaError


class CheckError(RuntimeError):
    pass


def needed(read, *arguments, **options):
    """A step's reader whose missing or garbled input fails the check with the reader's message."""
    try:
        return read(*arguments, **options)
    except (OSError, ValueError, StaError) as error:
        raise CheckError(str(error)) from None
