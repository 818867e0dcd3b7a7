from .models import clock
from .study import spread
