/* ============================================================================
 * ovesta.c    Bring-up library of the Ovesta PLL control block
 * ============================================================================
 */

#include "ovesta.h"

#include <stddef.h>

/* ----------------------------------------------------------------------------
 * Register map
 * ----------------------------------------------------------------------------
 */

#define REG_CONTROL          0x00u
#define REG_GEAR             0x08u
#define REG_STATUS           0x20u
#define REG_CODE             0x24u
#define REG_BAND             0x28u

#define CONTROL_ENABLE       0x0001u
#define CONTROL_RATIO        0x0006u
#define CONTROL_MANUAL       0x0008u
#define CONTROL_FIELDS       0x000Fu

#define GEAR_LOCKED          0x000Fu
#define GEAR_HOLD            0x0010u
#define GEAR_HOLD_GEAR       0x0F00u
#define GEAR_RESERVED        0xF0E0u

#define STATUS_LOCKED        0x0001u
#define STATUS_FAILED        0x0002u
#define STATUS_DONE          0x0004u

#define BAND_BAND            0x001Fu
#define BAND_RANGE_SHIFT     8u
#define BAND_RANGE           0x0003u
#define CODE_DAC             0x03FFu

#define RATIO_LOW            6u
#define RATIO_HIGH           8u
#define GEAR_LOW             2u
#define GEAR_HIGH            8u

/* ----------------------------------------------------------------------------
 * Bus helpers
 * ----------------------------------------------------------------------------
 */

static bool ready(const struct ovesta *device)
{
    return device != NULL && device->read != NULL && device->write != NULL;
}

static enum ovesta_result read_register(struct ovesta *device, uint32_t address, uint16_t *value)
{
    uint16_t data = 0;

    if (device->read(device->context, address, &data) != 0)
        return OVESTA_BUS_ERROR;
    *value = data;
    return OVESTA_OK;
}

static enum ovesta_result write_register(struct ovesta *device, uint32_t address, uint16_t value)
{
    if (device->write(device->context, address, value) != 0)
        return OVESTA_BUS_ERROR;
    return OVESTA_OK;
}

/* A gear field outside 2 to 8 can't be written, so only a block that is
 * absent or not decoding reads back such a value. */
static bool gear_field_legal(unsigned gear)
{
    return gear >= GEAR_LOW && gear <= GEAR_HIGH;
}

static bool gear_register_plausible(uint16_t value)
{
    return (value & GEAR_RESERVED) == 0
        && gear_field_legal(value & GEAR_LOCKED)
        && gear_field_legal((value & GEAR_HOLD_GEAR) >> 8);
}

/* ----------------------------------------------------------------------------
 * Calls
 * ----------------------------------------------------------------------------
 */

enum ovesta_result ovesta_init(struct ovesta *device, ovesta_read_fn read,
                               ovesta_write_fn write, void *context)
{
    enum ovesta_result result;
    uint16_t gear;

    if (device == NULL)
        return OVESTA_BAD_ARGUMENT;
    device->read    = NULL;
    device->write   = NULL;
    device->context = NULL;
    if (read == NULL || write == NULL)
        return OVESTA_BAD_ARGUMENT;

    device->read    = read;
    device->write   = write;
    device->context = context;

    /* GEAR resets to 0x0508 and never holds an illegal field, while an
     * absent block reads back 0x0000 or 0xFFFF. The check also passes after
     * a locked gear has been set, so a second initialisation works. */
    result = read_register(device, REG_GEAR, &gear);
    if (result == OVESTA_OK && !gear_register_plausible(gear))
        result = OVESTA_BUS_ERROR;
    if (result != OVESTA_OK) {
        device->read  = NULL;
        device->write = NULL;
    }
    return result;
}

enum ovesta_result ovesta_set_ratio(struct ovesta *device, unsigned ratio)
{
    enum ovesta_result result;
    uint16_t control;

    if (!ready(device) || ratio < RATIO_LOW || ratio > RATIO_HIGH)
        return OVESTA_BAD_ARGUMENT;

    result = read_register(device, REG_CONTROL, &control);
    if (result != OVESTA_OK)
        return result;
    control &= CONTROL_FIELDS & ~CONTROL_RATIO;
    control |= (uint16_t)((ratio - RATIO_LOW) << 1);
    return write_register(device, REG_CONTROL, control);
}

enum ovesta_result ovesta_start(struct ovesta *device)
{
    enum ovesta_result result;
    uint16_t control;

    if (!ready(device))
        return OVESTA_BAD_ARGUMENT;

    result = read_register(device, REG_CONTROL, &control);
    if (result != OVESTA_OK)
        return result;
    control &= CONTROL_FIELDS & ~CONTROL_MANUAL;

    /* Setting enable again has no effect, so a running block is switched
     * off for one write and the sequence restarts with the full bias wait. */
    if (control & CONTROL_ENABLE) {
        result = write_register(device, REG_CONTROL, (uint16_t)(control & ~CONTROL_ENABLE));
        if (result != OVESTA_OK)
            return result;
    }
    return write_register(device, REG_CONTROL, (uint16_t)(control | CONTROL_ENABLE));
}

enum ovesta_result ovesta_wait_lock(struct ovesta *device, uint32_t limit_cycles)
{
    enum ovesta_result result;
    uint32_t polls;
    uint16_t status;

    if (!ready(device) || limit_cycles == 0)
        return OVESTA_BAD_ARGUMENT;

    polls = limit_cycles / OVESTA_CYCLES_PER_READ
          + (limit_cycles % OVESTA_CYCLES_PER_READ != 0);
    for (uint32_t poll = 0; poll < polls; poll++) {
        result = read_register(device, REG_STATUS, &status);
        if (result != OVESTA_OK)
            return result;
        if (status & STATUS_FAILED)
            return OVESTA_CALIBRATION_FAILED;
        if (status & STATUS_LOCKED)
            return OVESTA_OK;
    }
    return OVESTA_TIMEOUT;
}

enum ovesta_result ovesta_read_status(struct ovesta *device, struct ovesta_status *status)
{
    enum ovesta_result result;
    uint16_t flags, band, code;

    if (!ready(device) || status == NULL)
        return OVESTA_BAD_ARGUMENT;

    result = read_register(device, REG_STATUS, &flags);
    if (result == OVESTA_OK)
        result = read_register(device, REG_BAND, &band);
    if (result == OVESTA_OK)
        result = read_register(device, REG_CODE, &code);
    if (result != OVESTA_OK)
        return result;

    status->calibrated         = (flags & STATUS_DONE) != 0;
    status->calibration_failed = (flags & STATUS_FAILED) != 0;
    status->locked             = (flags & STATUS_LOCKED) != 0;
    status->range              = (uint8_t)((band >> BAND_RANGE_SHIFT) & BAND_RANGE);
    status->band               = (uint8_t)(band & BAND_BAND);
    status->code               = (uint16_t)(code & CODE_DAC);
    return OVESTA_OK;
}

enum ovesta_result ovesta_set_locked_gear(struct ovesta *device, unsigned gear)
{
    enum ovesta_result result;
    uint16_t value;

    if (!ready(device) || !gear_field_legal(gear))
        return OVESTA_BAD_ARGUMENT;

    result = read_register(device, REG_GEAR, &value);
    if (result != OVESTA_OK)
        return result;
    value &= GEAR_HOLD | GEAR_HOLD_GEAR;
    value |= (uint16_t)gear;
    return write_register(device, REG_GEAR, value);
}
