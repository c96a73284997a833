/* ============================================================================
 * ovesta.h    Bring-up library of the Ovesta PLL control block
 * ============================================================================
 */

#ifndef OVESTA_H
#define OVESTA_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ----------------------------------------------------------------------------
 * Result codes
 * ----------------------------------------------------------------------------
 */

enum ovesta_result {
    OVESTA_OK                 = 0,
    OVESTA_BAD_ARGUMENT       = 1,
    OVESTA_BUS_ERROR          = 2,
    OVESTA_TIMEOUT            = 3,
    OVESTA_CALIBRATION_FAILED = 4
};

/* ----------------------------------------------------------------------------
 * Bus access
 * ----------------------------------------------------------------------------
 */

/* Each callback returns 0 for a completed transfer and nonzero for a bus
 * error (pslverr). Addresses are byte addresses of the APB slave. */
typedef int (*ovesta_read_fn)(void *context, uint32_t address, uint16_t *value);
typedef int (*ovesta_write_fn)(void *context, uint32_t address, uint16_t value);

/* The APB runs on the 125 MHz reference clock and a transfer takes a setup
 * and an access cycle, so one read of STATUS spans at least two reference
 * cycles. ovesta_wait_lock() converts its limit to polls with this figure. */
#define OVESTA_CYCLES_PER_READ 2u

struct ovesta {
    ovesta_read_fn  read;
    ovesta_write_fn write;
    void           *context;
};

struct ovesta_status {
    bool     calibrated;
    bool     calibration_failed;
    bool     locked;
    uint8_t  range;
    uint8_t  band;
    uint16_t code;
};

/* ----------------------------------------------------------------------------
 * Calls
 * ----------------------------------------------------------------------------
 */

enum ovesta_result ovesta_init(struct ovesta *device, ovesta_read_fn read,
                               ovesta_write_fn write, void *context);
enum ovesta_result ovesta_set_ratio(struct ovesta *device, unsigned ratio);
enum ovesta_result ovesta_start(struct ovesta *device);
enum ovesta_result ovesta_wait_lock(struct ovesta *device, uint32_t limit_cycles);
enum ovesta_result ovesta_read_status(struct ovesta *device, struct ovesta_status *status);
enum ovesta_result ovesta_set_locked_gear(struct ovesta *device, unsigned gear);

#ifdef __cplusplus
}
#endif

#endif
